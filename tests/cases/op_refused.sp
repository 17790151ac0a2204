held node with no dc path, whose operating point neither gmin nor source stepping can find
* held sits between two capacitors, as a storage node does between two open switches, so the
* dc matrix is singular; only a transient could give it a voltage
vin in 0 dc 1 ac 1
ctop in held 1p
cbottom held 0 1p
gsense 0 out held 0 1m
rout out 0 1k

.control
ac dec 10 10k 1meg
let gain = mag(v(out))
let gain_10k = gain[0]
echo "figure gain $&gain_10k"
.endc
.end
