narcaz tracking bench, 0.2 Vpp 1 kHz sine after READY in unity gain
.include narcaz.inc
.include ../spice/narcaz_analog.spice
.include stimulus.inc

* bridge source, sine from 80 us
vsource source 0 dc {vdd/2} sin({vdd/2} 0.1 1k 80u)

vpd pd_source 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)

.options reltol=1e-4 trtol=7 abstol=1e-13 vntol=1e-7 chgtol=1e-17 method=gear

.control
save v(OUT) v(source) v(READY) v(DVDD)
tran 10n 1085u 0 50n
rusage totaltime
rusage tranpoints
let error = v(OUT) - v(source)
let ready = v(READY)
let supply = v(DVDD)
set wr_singlescale
set wr_vecnames
option numdgt=9
let out = v(OUT)
let source = v(source)
wrdata track.txt error ready supply source out
.endc
.end
