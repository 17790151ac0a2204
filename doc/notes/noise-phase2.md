# Phase-2 input noise

Below the doublet the null path carries the phase-2 loop, so the held .noise estimate in phase 2
(noise.phase2_nv, row noise_phase2, at most 60 nV/rtHz at 100 Hz, design target 45) is the null
amplifier's own input noise. Before this work it read 372 to 410 nV/rtHz over the CI corners. A
per-device breakdown at tt put the two mirror sinks (nfet_01v8 W = 2, L = 4) first, then the input
pair (W = 18, L = 4) and the stacked fold sources (pfet_01v8 units W = 4, L = 2), all flicker
(review R32).

## Design

Every device of the null amplifier was resized so that its flicker current, referred to the input
through the pair's transconductance, stays small. The gm/ID tables (`make gmid`) give the gate
noise at 100 Hz per square root of gate area. For a current source at a fixed current and gm/ID
the drain noise current falls as 1/L, and it falls further where the device runs in weak or
moderate inversion. nfet_01v8 in strong inversion carries four to eight times the flicker current
of pfet_01v8_lvt at the same current and geometry.

| Device | Before | After | Reason |
|---|---|---|---|
| input pair xinp, xinn | nfet_01v8_lvt W = 18, L = 4, 4 uA | W = 1500, L = 1, nf = 60, 6.2 uA | gate noise falls with area; gm/ID 29 at tt (180 uS), so that every other source reaches the input divided by a large gm. L = 1 gives the least gate capacitance for the area |
| tails xtail, xtaila | 16 and 2 units W = 2, L = 2 | W = 48 and 4, nf = 24 and 2 | 12 uA for the pair, the aux tail unchanged |
| aux pair xauxp, xauxn | W = 2, L = 16, nf = 4 | W = 4, L = 20, nf = 4 | its flicker current enters like the pair's; the self-loop needs about 6 uS |
| fold sources xfoldp, xfoldn | 6 stacks of pfet_01v8 W = 4, L = 2 on vbp | pfet_01v8_lvt W = 192, L = 8, nf = 8, 8 kOhm source resistor | least flicker of the kit's devices; gm/ID 12 leaves room for the cascode at 1.62 V and 125 C |
| fold reference xfoldref, xrfoldref, xfoldsink | none (vbp from bias) | two fingers of the fold source on 32 kOhm, fed by four vbnt units (2 uA) | the fold current follows the tail current, which also comes from vbnt (review R36) |
| PMOS cascodes and twin dummies | pfet_01v8_lvt W = 48, L = 8 | W = 96, L = 8, nf = 8 | lower vdsat above the degenerated sources |
| mirror sinks xmsp, xmsn | nfet_01v8 W = 2, L = 4 | W = 40, L = 8, nf = 4, gm/ID 21, 100 kOhm source resistor | weak inversion and degeneration cut the nfet's flicker current by about 4.6 |
| NP switches | minimum lvt gate | lvt gate W = 1.5, L = 0.35 (8 kOhm at ss, -40 C, 3 kOhm at tt) | its thermal noise sits in series with the null gate (review R35); wider gates put more charge on INP (attempt 3) |
| Cn, Cnr | 3.07 pF | 3.55 pF (42 by 42 um) | holds the self-loop margin above 70 deg |
| Cm, Cmr | 5.03 pF | 16.2 pF (90 by 90 um) | scaled with the pair's gm, so that fz stays between 100 kHz and a fifteenth of the unity-gain frequency |
| main_amp Cc | 8.8 pF | 9.9 pF | both null gates sit on OUT in phase 1 (review R35) |
| bias xr2, xr3 | 320, 135 kOhm | 350, 100 kOhm | vbnc and vbpc follow the sinks' and sources' new drops |

vbp is no longer used by null_core and left its ports. In power-down an hvt PMOS holds vbpf at
AVDD from an inverted PD. Without it vbpf floats at ff and 125 C, and the offset bench took
295,000 time points against 33,000 in its power-down interval.

## Aux pair and self-loop

The larger pair leaves gm_aux/gm_pair near 1/30, where the plan started from 0.1. The rules that
the aux pair must meet are therefore restated for this design: its correction range, with its
1 uA tail fully switched, must be at least ten times the sigma of the null amplifier's raw offset
(about 4.4 mV at ss and -40 C against 0.28 mV sigma in the review's rebuild, R42). The self-loop's
unity-gain frequency is 0.17 to 0.31 MHz over the CI corners (loop1 above), a time constant of
0.5 to 0.9 us, so within the 7.5 us of PH1 it settles to 1e-4 at the fast end and to about 3e-4 at
ff_rhigh. The rule is restated as a residual below 1 uV at the input for a raw offset of 1 mV,
more than three sigma, which holds at every corner. VCN then sits about 30 times the null offset
from VREF, which the budget line of A_null takes into account through a_null_mismatch.

## Figures

Noise at 100 Hz in phase 2 from `signoff sim signoff/narcaz.toml noise --schematic --corner
tt,ss,ff,ss_rlow,ff_rhigh -j 2` and `signoff sim sweeps/crossings.toml noise --schematic -j 2` on
commit 2b12fd3, which simulate the schematic of null_core. Figures on the extracted core of the
redrawn layout are under "Attempt 3 drawn" below.

| Corner | Before (nV/rtHz) | After (nV/rtHz) |
|---|---|---|
| tt | 387 | 32.5 |
| ss | | 29.0 |
| ff | 410 | 38.1 |
| ss_rlow | | 28.0 |
| ff_rhigh | | 40.1 |
| ss_hot | 432 | 40.7 |
| ss_hot_rlow | 434 | 38.9 |
| ff_cold | 341 | 26.6 |
| ff_low_hot | 422 | 39.2 |
| ss_high_cold | 357 | 27.1 |

The before figures are the README's (tt, and ff as the worst of the five CI corners, which ranged
from 372 to 410 on the extracted core of commit 34df611) and those of doc/notes/crossings.md
(commit 0da3e8d). The README does not give the other CI corners one by one.

## Noise budget

Contributions at 100 Hz, input-referred, from ngspice's per-device output of the deck that
`signoff sim` wrote (commit 2b12fd3, schematic), split into flicker and white parts. The white
floor is the line that sampling folds (see the fold bench below).

| Group | tt flicker | tt white | ss flicker | ss white | ff flicker | ff white | ss_rlow flicker | ss_rlow white | ff_rhigh flicker | ff_rhigh white |
|---|---|---|---|---|---|---|---|---|---|---|
| input pair | 19.3 | 9.5 | 16.6 | 8.2 | 23.2 | 10.9 | 16.4 | 6.9 | 23.8 | 12.9 |
| aux pair | 12.7 | 3.1 | 10.8 | 2.7 | 15.3 | 3.7 | 10.7 | 2.2 | 15.7 | 4.6 |
| fold sources and reference | 11.4 | 4.3 | 10.2 | 3.5 | 13.0 | 5.4 | 9.7 | 3.1 | 13.8 | 6.1 |
| sinks and mirror cascodes | 11.5 | 1.6 | 10.2 | 1.3 | 13.2 | 2.1 | 9.9 | 1.2 | 13.7 | 2.3 |
| NP switch | 0 | 10.4 | 0 | 11.2 | 0.1 | 11.5 | 0 | 11.0 | 0.1 | 11.9 |
| PMOS cascodes | 3.0 | 1.3 | 2.7 | 1.1 | 3.5 | 1.7 | 2.6 | 1.0 | 3.5 | 1.9 |
| total | 28.5 | 15.6 | 24.8 | 15.0 | 33.7 | 17.7 | 24.3 | 13.9 | 34.8 | 19.8 |

All in nV/rtHz. The rest of null_core (twin resistors, tails, switches other than NP) and the bias
and main_amp add at most 4 nV/rtHz each and are in the total. The pair's flicker sets the figure at every corner, and its weight grows when hot,
where gm/ID falls from 29 to 23 and the other sources are divided by less.

## Attempts

### Sizing screen

Each candidate was written as a variant of spice/null_core.spice (and of bias and main_amp where
noted) by a scratch script that is not committed, and simulated with `signoff sim` on the
schematic of null_core at tt, ss_rlow and ff_rhigh (noise, loop1, loop2, headroom), then at the
crossings of sweeps/crossings.toml. The worst figure over those corners is given.

| Candidate | Change | Noise | A_null | Self-loop margin | Phase margin | Headroom | What failed |
|---|---|---|---|---|---|---|---|
| 1 | pair 1500/1 at 6 uA; aux 8/16; lvt fold sources 64/8 on 20 kOhm; sinks 40/8 on 100 kOhm; NP 3 um; Cm unchanged | 39.0 | 73.2 dB (ff_rhigh) | 65.4 deg | 60.1 deg | 1.3 mV (ff_rhigh) | A_null, headroom, fz up to 683 kHz |
| 2 | aux 4/20, Cm 85 um, vbnc drop 400 kOhm | 39.5 | 73.2 dB | 70.9 deg | 59.3 deg | 84 mV | A_null at ff_rhigh |
| 3 | pair 1000/2, aux 8/20, NP 5 um | 37.6 | 74.7 dB | 67.3 deg | 56.9 deg (ss_rlow, 125 C) | 84 mV | A_null, phase margin |
| 4 | pair 1500/1, fold sources 128/8, vbpc drop 170 kOhm | 38.2 | 64.3 dB (ff, 1.62 V, 125 C) | 65.5 deg | 57.3 deg | 46.5 mV (same) | the PMOS cascode left saturation at 1.62 V and 125 C |
| 5 | fold sources 192/8 on 12 kOhm, cascodes 96/8, vbpc drop 160 kOhm | 38.7 | 68.1 dB (same) | 64.3 deg | 57.8 deg | 54.4 mV | A_null at 1.62 V and 125 C |
| 6 | vbpc drop 120 kOhm | not run | 81.3 dB | 64.0 deg | 57.8 deg | 54.1 mV | self-loop and phase margin below the 70 and 60 deg targets |
| 7 (attempt 1) | aux 4/20, Cn 42 um, Cm 90 um, main_amp Cc 70 um | 39.3 | 81.4 dB | 71.9 deg | 62.4 deg | 55.0 mV | none on the schematic |
| 8 | as 7 with sinks 20/8 on 40 kOhm | 44.4 | 81.4 dB | 76.7 deg | 62.8 deg | negative at ff | noise at the 45 nV target, headroom; folded figure 151 nV at ff against 203 |

The A_null and headroom losses of candidates 1 to 6 came from the 0.7 V between AVDD and NO at
1.62 V, which the fold sources' degeneration, their vdsat and the PMOS cascode share. The
degeneration drop is proportional to absolute temperature, like the bias current.

### Attempt 1 (commit 27ca6f6): met on the schematic

Candidate 7. Every row run on the schematic was met (commands as in "Figures", and `loop1`,
`loop2`, `headroom`, `supply`, `pd`, `bias` the same way; `offset --corner tt,ss,ff --samples 2`
and `wake --corner ss --samples 2`): noise at most 39.3 nV/rtHz, A_null at least 81.4 dB, self-loop
margin at least 71.9 deg, phase margin at least 62.4 deg, doublet 116 to 221 kHz, unity-gain
frequency 2.91 MHz at ss and 125 C, headroom at least 95 mV at the CI corners and 55 mV at the
crossings, offset within 1.3 uV, wake 59.0 us, active current 193.3 uA at tt, power-down current
116 nA at ff.

A review of the change, made from the specification, the plan and a description of the circuit
(doc/design_review.rst, R39 to R43), rebuilt the null amplifier and found A_null at ff, 1.62 V and
125 C below 80 dB on mismatch samples, the cascode current spread by a two-unit reference, and a
slow fold reference after power-down. `signoff sim signoff/narcaz.toml loop1 --schematic --corner
ff --at vdd=1.62 --samples 10` on attempt 1 gave 80.1 to 83.5 dB, and `headroom` the same way
41 mV on one sample (the mirror cascode xmcp), so both findings stood.

### Attempt 2 (commit a0fcb48): met on the schematic

Fold degeneration 8 kOhm, the reference on two fingers and 32 kOhm fed by four vbnt units
(2 uA), vbpc drop 100 kOhm and vbnc drop 350 kOhm. On the schematic: noise 26.3 to 39.7 nV/rtHz
over the CI corners and the crossings, A_null over 10 samples at ff and 1.62 V 83.5 to 85.8 dB,
headroom over 10 samples at 1.62 V at least 71 mV (ss_rlow), 86 mV nominal at the CI corners and
66.9 mV at the crossings, self-loop margin at least 71.5 deg, active current 194.4 uA at tt. Two
project rows now hold A_null (a_null_mismatch at ff and ss_rlow, both supplies) and the headroom
(headroom_mismatch_phase1 and _phase2) over mismatch.

### Attempt 3 (commit 2b12fd3): narrower NP switches

The whole sign-off run on the drawn attempt 2 (commit 67748a0) met every noise, loop, headroom and
current row, but the tracking error at tt rose from 0.078 to 0.418 mV (limit 0.5), and once the
model held the kicks that the PH2 switches leave at INP, its clock ripple read 161 to 350 uVpp
against the stretch row's 100. Both came from the W = 5 um NP gates, which take their channel
charge from INP through the 1.5 kOhm bridge at each PH2 edge (up to 1.9 uA of input current). They
were about four times wider than the 7 kOhm the noise budget asks for (2 kOhm at ss, -40 C).
At W = 1.5 um (8 kOhm at ss, -40 C, 3 kOhm at tt) the phase-2 noise rises by 0.4 nV/rtHz at
ff_rhigh, the tracking error falls to 0.125 mV at tt and 0.167 mV at ff_rhigh (`signoff sim
signoff/narcaz.toml track --schematic --corner tt,ff_rhigh`), and the model's ripple to 61, 92
and 29 uVpp at tt, ss and ff (`model --schematic --corner tt` and `--corner ss,ff`), with every
model row met. The redrawn cell (189.4 by 287.5 um) is SIGNOFF PASS in
`signoff run signoff/null_core.toml`.

### Attempt 3 drawn

The whole sign-off run of the fresh-clone `.ci/run` on commit 2b12fd3 gives the figures of the
README's results table.

## Folded noise

The fold bench (`signoff sim signoff/narcaz.toml fold --schematic --corner C`) feeds the null
amplifier's .noise spectrum to the real-number model, which auto-zeroes its flicker and folds its
wideband part. The null amplifier's white floor at 100 Hz is now 11.5 to 18.3 nV/rtHz (table above),
where the model note gave about 46 nV/rtHz from 100 kHz to 1 MHz before, but its input noise rises again above 300 kHz (20 nV at 100 kHz, 52 nV at 1 MHz
at ff): there the bias line, the tail and the fold reference inject common-mode current, which the
degenerated mirror (its diode about 130 kOhm against the sinks' gate capacitance, a pole near
1 MHz) no longer cancels. The sampled loops fold that band.

| Corner | Before (f30bcfa, extracted) | Attempt 1 (schematic) | Attempt 2 (schematic) |
|---|---|---|---|
| tt | 219 | 166 | 166 |
| ss | 198 | 142 | 139 |
| ff | 264 | 203 | 205 |
| ss_rlow | 215 | 156 | 152 |
| ff_rhigh | 247 | 192 | 193 |

Attempt 1's figures at tt, ss and ff_rhigh come from a run whose null aux sweep moved OUT by
200 uV over a span of ±20 mV, and those at ff and ss_rlow from the null run as committed in
2250730 (100 uV over ±6 mV), which every later run uses. That is about a quarter lower than before,
not the half aimed at. Candidate 8 shows the trade: smaller,
less degenerated sinks move the mirror pole up and the folded figure at ff from 203 to 151 nV/rtHz,
but the held figure rises to 44.4 nV/rtHz, at the design target. The row noise_fold_phase2 stays a
stretch row at 60 nV/rtHz and is listed as missed.
