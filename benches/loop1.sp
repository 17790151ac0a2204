narcaz phase-1 loops, switches held, by Tian's method
.include ../spice/narcaz_analog.spice

vavdd AVDD 0 {vdd}

* phase 1 held, main storage pinned to vref by hold
vph1 PH1 0 {vdd}
vph2 PH2 0 0
vclear CLEAR 0 0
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

xdut AVDD 0 INP INN OUT PH1 PH2 CLEAR HOLD PD VCN NAUX narcaz_analog_open

* null amplifier gain fixture: phase 2 with the output held at its level by a slow servo onto
* its own aux input, so that the gain from NP to NO is taken with the aux pair and switches on
xfixture_bias AVDD 0 PD fixture_vbn fixture_vbnt fixture_vbp fixture_vbnc fixture_vbpc fixture_vref bias
xfixture AVDD 0 fixture_inp fixture_inn fixture_vref 0 AVDD AVDD 0 PD fixture_vcm fixture_vcmr
+ fixture_vcn fixture_naux fixture_vbnt fixture_vbnc fixture_vbpc null_core
vfixture_inp fixture_inp 0 dc {vdd/2} ac 0
vfixture_inn fixture_inn 0 dc {vdd/2}
lservo fixture_vcm fixture_naux 1e12
cservo fixture_naux 0 1e3

.control
save OUT VCN fixture_vcm vprobe_main#branch vprobe_null#branch

set probe = main
set node = OUT
.include tian.inc

set probe = null
set node = VCN
.include tian.inc

alter @vfixture_inp[acmag] = 1
ac dec 20 0.01 1g
let a_null = vdb(fixture_vcm)
let a_null_db = a_null[0]
echo "figure a_null_db $&a_null_db"
.endc
.end
