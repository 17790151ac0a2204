narcaz phase-2 loop, switches held, by Tian's method
.include ../spice/narcaz_analog.spice

vavdd AVDD 0 {vdd}

* phase 2 held, null storage pinned to vref by clear
vph1 PH1 0 0
vph2 PH2 0 {vdd}
vclear CLEAR 0 {vdd}
vhold HOLD 0 0
vpd PD 0 0

vsource source 0 {vdd/2}
rbridge source INP 1.5k
cload OUT 0 20p
rload OUT 0 100k

* main loop probe, OUT to INN
vprobe_main OUT INN dc 0 ac 0
iprobe_main 0 OUT dc 0 ac 0

xdut AVDD 0 INP INN OUT PH1 PH2 CLEAR HOLD PD narcaz_analog

.control
save OUT vprobe_main#branch

set probe = main
set node = OUT
.include tian.inc
.endc
.end
