narcaz active supply current, whole frames after READY
.include narcaz.inc
.include ../spice/narcaz_analog.spice
.include stimulus.inc

vsource source 0 {vdd/2}

vpd pd_source 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)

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
