two-pole loop of known gain, probed as the loop benches probe
* transconductor 1 mS into 10 MOhm || 1 nF, then a 1 kOhm / 100 pF section; inverting, so the
* loop through the probe is negative feedback: T(0) = 1e4, poles at 15.9 Hz and 1.59 MHz
gm1 stage 0 vin_loop 0 1m
rstage stage 0 10meg
cstage stage 0 1n
rsection stage x 1k
csection x 0 100p
vprobe_main x vin_loop dc 0 ac 0
iprobe_main 0 x dc 0 ac 0
rin vin_loop 0 1g

.control
set probe = main
set node = x
.include ../../benches/tian.inc
.endc
.end
