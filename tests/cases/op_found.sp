held node bled to ground, whose operating point the direct step finds
* as op_refused.sp with 1 GOhm on held: the gain at 10 kHz is the capacitive half, 0.5
vin in 0 dc 1 ac 1
ctop in held 1p
cbottom held 0 1p
rbleed held 0 1g
gsense 0 out held 0 1m
rout out 0 1k

.control
ac dec 10 10k 1meg
let gain = mag(v(out))
let gain_10k = gain[0]
echo "figure gain $&gain_10k"
.endc
.end
