narcaz input noise at 100 Hz in each phase, switches held
.include ../spice/narcaz_analog.spice

.include held.inc

.control
alter @vsource[acmag] = 1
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
