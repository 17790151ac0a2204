narcaz wake-up bench, from power-down with the storage nodes at AVSS
.include narcaz.inc
.include ../spice/narcaz_analog.spice
.include stimulus.inc

vsource source 0 {vdd/2}

vpd pd_source 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)

* storage discharged, as after a long power-down when hot
.ic v(xdut.xanalog.xcore.vcm)=0 v(xdut.xanalog.xcore.vcmr)=0 v(xdut.xanalog.vcn)=0
+ v(xdut.xanalog.xcore.xnull.vcnr)=0

.options reltol=1e-4 trtol=7 abstol=1e-13 vntol=1e-7 chgtol=1e-17 method=gear

.control
save v(OUT) v(source) v(READY) v(DVDD) v(PD)
tran 5n 150u 0 20n
rusage totaltime
rusage tranpoints
let error = v(OUT) - v(source)
let ready = v(READY)
let supply = v(DVDD)
let pd = v(PD)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake.txt error ready pd supply
.endc
.end
