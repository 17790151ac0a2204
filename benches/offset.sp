narcaz offset bench, unity gain at AVDD/2 from reset
.include narcaz.inc
.include ../spice/narcaz_analog.spice

* supplies
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {vdd}

* bridge source
vsource source 0 {vdd/2}
rbridge source INP 1.5k

* load
cload OUT 0 20p
rload OUT 0 100k

* clock and power-down with real edges
vclock clock_source 0 pulse(0 {vdd} 1u 2n 2n 2.498u 5u)
rclock clock_source CLK 100
vpd pd_source 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rpd pd_source PD 100

xdut AVDD 0 DVDD 0 INP OUT OUT CLK PD READY narcaz

.options reltol=1e-4 trtol=7 abstol=1e-13 vntol=1e-7 chgtol=1e-17 method=gear

.control
save v(OUT) v(source) v(READY) v(DVDD)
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
.endc
.end
