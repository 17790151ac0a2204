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
set wr_singlescale
set wr_vecnames
option numdgt=9
alter @vprobe_main[acmag] = 1
ac dec 20 0.01 1g
let main_vx1r = real(v(x))
let main_vx1i = imag(v(x))
let main_iv1r = real(i(vprobe_main))
let main_iv1i = imag(i(vprobe_main))
alter @vprobe_main[acmag] = 0
alter @iprobe_main[acmag] = 1
ac dec 20 0.01 1g
let main_vx2r = real(v(x))
let main_vx2i = imag(v(x))
let main_iv2r = real(i(vprobe_main))
let main_iv2i = imag(i(vprobe_main))
let main_vx1r = ac1.main_vx1r
let main_vx1i = ac1.main_vx1i
let main_iv1r = ac1.main_iv1r
let main_iv1i = ac1.main_iv1i
wrdata loop.txt main_vx1r main_vx1i main_iv1r main_iv1i main_vx2r main_vx2i main_iv2r main_iv2i
.endc
.end
