narcaz active supply current, whole frames after READY
.include narcaz.inc
.include ../spice/narcaz_analog.spice

vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {vdd}

vsource source 0 {vdd/2}
rbridge source INP 1.5k
cload OUT 0 20p
rload OUT 0 100k

vclock clock_source 0 pulse(0 {vdd} 1u 2n 2n 2.498u 5u)
rclock clock_source CLK 100
vpd pd_source 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rpd pd_source PD 100

xdut AVDD 0 DVDD 0 INP OUT OUT CLK PD READY narcaz

.control
save v(READY) v(DVDD) vavdd#branch
tran 10n 105u 0 50n
let current = i(vavdd)
let ready = v(READY)
let supply = v(DVDD)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata supply.txt current ready supply
.endc
.end
