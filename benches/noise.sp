narcaz input noise at 100 Hz in each phase, switches held
.include ../spice/narcaz_analog.spice

vavdd AVDD 0 {vdd}

* phase pins, phase 1 first
vph1 PH1 0 {vdd}
vph2 PH2 0 0
vclear CLEAR 0 0
vhold HOLD 0 {vdd}
vpd PD 0 0

vsource source 0 dc {vdd/2} ac 1
rbridge source INP 1.5k
cload OUT 0 20p
rload OUT 0 100k

xdut AVDD 0 INP OUT OUT PH1 PH2 CLEAR HOLD PD narcaz_analog

.control
.include no_optran.inc
noise v(OUT) vsource dec 1 100 1000
setplot previous
let phase1 = inoise_spectrum[0] * 1e9
echo "figure phase1_nv $&phase1"

* phase 2, with the null storage pinned by clear instead of the main storage by hold
let supply = @vavdd[dc]
alter vph1 dc = 0
alter vph2 dc = $&supply
alter vclear dc = $&supply
alter vhold dc = 0
noise v(OUT) vsource dec 1 100 1000
setplot previous
let phase2 = inoise_spectrum[0] * 1e9
echo "figure phase2_nv $&phase2"
.endc
.end
