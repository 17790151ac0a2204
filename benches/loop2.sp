narcaz phase-2 loop, switches held, by Tian's method
.include ../spice/narcaz_analog.spice

vavdd AVDD 0 {vdd}

* phase 2 held, null storage pinned to vref by rstn
vph1 PH1 0 0
vph2 PH2 0 {vdd}
vrstn RSTN 0 {vdd}
vhold HOLD 0 0
vpd PD 0 0

vsource source 0 {vdd/2}
rbridge source INP 1.5k
cload OUT 0 20p
rload OUT 0 100k

* main loop probe, OUT to INN
vprobe_main OUT INN dc 0 ac 0
iprobe_main 0 OUT dc 0 ac 0

xdut AVDD 0 INP INN OUT PH1 PH2 RSTN HOLD PD narcaz_analog

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save OUT vprobe_main#branch

alter @vprobe_main[acmag] = 1
ac dec 20 0.01 1g
let main_vx1r = real(v(OUT))
let main_vx1i = imag(v(OUT))
let main_iv1r = real(i(vprobe_main))
let main_iv1i = imag(i(vprobe_main))
alter @vprobe_main[acmag] = 0
alter @iprobe_main[acmag] = 1
ac dec 20 0.01 1g
let main_vx2r = real(v(OUT))
let main_vx2i = imag(v(OUT))
let main_iv2r = real(i(vprobe_main))
let main_iv2i = imag(i(vprobe_main))
let main_vx1r = ac1.main_vx1r
let main_vx1i = ac1.main_vx1i
let main_iv1r = ac1.main_iv1r
let main_iv1i = ac1.main_iv1i
wrdata loop.txt main_vx1r main_vx1i main_iv1r main_iv1i main_vx2r main_vx2i main_iv2r main_iv2i
.endc
.end
