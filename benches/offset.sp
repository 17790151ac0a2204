narcaz offset bench, unity gain at AVDD/2 from reset
.include narcaz.inc
.include ../spice/narcaz_analog.spice
.include stimulus.inc

* bridge source
vsource source 0 {vdd/2}

* power-down released at 2 us
vpd pd_source 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)

.options reltol=1e-4 trtol=7 abstol=1e-13 vntol=1e-7 chgtol=1e-17 method=gear

.control
save v(OUT) v(source) v(READY) v(DVDD) v(xdut.ph1) v(xdut.ph2)
save vsource#branch
save v(xdut.xanalog.vcn) v(xdut.xanalog.xcore.xnull.vcnr) v(xdut.xanalog.xcore.vcm) v(xdut.xanalog.xcore.vcmr)
tran 5n 110u 0 20n
rusage totaltime
rusage tranpoints
let error = v(OUT) - v(source)
let ready = v(READY)
let supply = v(DVDD)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata offset.txt error ready supply

* storage pairs, for the step of each difference as its switches open
let ph1 = v(xdut.ph1)
let ph2 = v(xdut.ph2)
let vcn = v(xdut.xanalog.vcn)
let vcnr = v(xdut.xanalog.xcore.xnull.vcnr)
let vcm = v(xdut.xanalog.xcore.vcm)
let vcmr = v(xdut.xanalog.xcore.vcmr)
wrdata steps.txt ready supply ph1 ph2 vcn vcnr vcm vcmr

* bridge current into INP
let current = i(vsource)
wrdata input.txt current ready supply
.endc
.end
