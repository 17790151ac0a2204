narcaz phase-1 loops, switches held, by Tian's method
.include ../spice/narcaz_analog.spice

vavdd AVDD 0 {vdd}

* phase 1 held, main storage pinned to vref by hold
vph1 PH1 0 {vdd}
vph2 PH2 0 0
vrstn RSTN 0 0
vhold HOLD 0 {vdd}
vpd PD 0 0

vsource source 0 {vdd/2}
rbridge source INP 1.5k
cload OUT 0 20p
rload OUT 0 100k

* main loop probe, OUT to INN
vprobe_main OUT INN dc 0 ac 0
iprobe_main 0 OUT dc 0 ac 0

* null self-loop probe, VCN to NAUX
vprobe_null VCN NAUX dc 0 ac 0
iprobe_null 0 VCN dc 0 ac 0

xdut AVDD 0 INP INN OUT PH1 PH2 RSTN HOLD PD VCN NAUX narcaz_analog_open

* null amplifier gain fixture: phase 2 with the output held at its level by a slow servo onto
* its own aux input, so that the gain from NP to NO is taken with the aux pair and switches on
xfixture_bias AVDD 0 PD fixture_vbn fixture_vbp fixture_vbnc fixture_vbpc fixture_vref bias
xfixture AVDD 0 fixture_inp fixture_inn fixture_vref 0 AVDD AVDD 0 PD fixture_vcm fixture_vcmr
+ fixture_vcn fixture_naux fixture_vbn fixture_vbp fixture_vbnc fixture_vbpc null_core
vfixture_inp fixture_inp 0 dc {vdd/2} ac 0
vfixture_inn fixture_inn 0 dc {vdd/2}
lservo fixture_vcm fixture_naux 1e12
cservo fixture_naux 0 1e3

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save OUT VCN fixture_vcm vprobe_main#branch vprobe_null#branch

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
alter @iprobe_main[acmag] = 0

alter @vprobe_null[acmag] = 1
ac dec 20 0.01 1g
let null_vx1r = real(v(VCN))
let null_vx1i = imag(v(VCN))
let null_iv1r = real(i(vprobe_null))
let null_iv1i = imag(i(vprobe_null))
alter @vprobe_null[acmag] = 0
alter @iprobe_null[acmag] = 1
ac dec 20 0.01 1g
let null_vx2r = real(v(VCN))
let null_vx2i = imag(v(VCN))
let null_iv2r = real(i(vprobe_null))
let null_iv2i = imag(i(vprobe_null))
alter @iprobe_null[acmag] = 0

alter @vfixture_inp[acmag] = 1
ac dec 20 0.01 1g
let a_null = vdb(fixture_vcm)
let a_null_db = a_null[0]
echo "a_null_db = $&a_null_db"

setplot ac4
let main_vx1r = ac1.main_vx1r
let main_vx1i = ac1.main_vx1i
let main_iv1r = ac1.main_iv1r
let main_iv1i = ac1.main_iv1i
let main_vx2r = ac2.main_vx2r
let main_vx2i = ac2.main_vx2i
let main_iv2r = ac2.main_iv2r
let main_iv2i = ac2.main_iv2i
let null_vx1r = ac3.null_vx1r
let null_vx1i = ac3.null_vx1i
let null_iv1r = ac3.null_iv1r
let null_iv1i = ac3.null_iv1i
wrdata loop.txt main_vx1r main_vx1i main_iv1r main_iv1i main_vx2r main_vx2i main_iv2r main_iv2i null_vx1r null_vx1i null_iv1r null_iv1i null_vx2r null_vx2i null_iv2r null_iv2i
.endc
.end
