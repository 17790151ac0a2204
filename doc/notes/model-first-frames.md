# Disagreements of the model in the first frames

The rows that compare the model with the transistors over the first two frames after CLEAR falls
(doc/notes/model.md) showed six disagreements. Each came from the model's equations or from how it
took a parameter, and each was fixed there. The last two, the kicks at OUT, took five attempts,
which are recorded below.

## Forced phase lines at the combined edge

HOLD falls with the first PH1 fall. In the first runs of the rows (`signoff sim
signoff/narcaz.toml model --corner tt`, commit aac4821 with the measurement of the first frames
added and the model unchanged) the model's step of VCN - VCNR there was 0.9 to 4.4 uV above the
transistors', while the second frame agreed within 0.41 uV. The edge run then forced the
phase lines at the sequencer's buffer outputs with 0.5 ns ramps, and at this edge it differed from
the whole circuit by 4.8 uV on the pair (tt, 20 ns after the edge). The model also took the null
pair's step from the second PH1 fall alone.

Fix: the edge run leaves the output bridges out and drives the buffer inputs with the bridges' own
1 ns ramps, so that every phase line reaches null_core with the buffered edge and skew of the whole
circuit, and the model adds the extra step of VCN and VCNR where HOLD falls (step_vcn_hold,
step_vcnr_hold). The edge run and the whole circuit now agree at that edge within 0.01 uV (ss
sample 2: -15262.78 uV before and -15270.95 uV 1 us after, in both).

## Steps read 20 ns after the edge

The model's steps were read 20 ns after each edge. VCN - VCNR moves on by 0.4 uV over the next 300
ns, while VREF recovers from its kick (tt, edge run on commit aac4821: -111.53 uV at 20 ns, -111.13
uV at 1 us), and the comparison reads the step 1 us after the edge, as the offset bench's step rows
do.

Fix: each storage node's step is read 1 us after the edge, less its droop over that microsecond,
which the model adds itself. The step of no is still read at 20 ns, because no moves on under the
null amplifier's own current. The second frame's steps now agree within 0.03 uV (commit 3eeedbd,
tt, ss and ff).

## An unlimited null output

While CLEAR is high and PH1 low, the null amplifier has no loop. The model's no ran towards a_null
times the null offset, about 10 V at tt sample 1, so that the first PH1 shared it with VCN as a kick
of 102 mV. The transistors' no stops at its limit (0.44 V above VREF there), and VCN moves by at
most 20 mV. The model's null loop was then still settling at the first PH1 fall, by about 1.5 uV
over the 50 ns before it at ss sample 2, and model_step_null read 1.46 uV against 1 (ss, the bench
as it stood before commit ecaed42 added the output limits).

Fix: no, and the storage node that it drives, stay within the limits that the null run's coarse
sweep reaches (no_low and no_high, -0.99 and +0.67 V from VREF at tt). model_step_null reads
-0.05 to +0.03 uV at ss since (commit 3eeedbd).

## Twins refreshed at once

The model set each twin to VREF the moment its phase began. The twins reach VREF through their
resistors of 167 kOhm (tt, 27 C), and at ff the leakage of the dummy drains holds them 2.1 mV above it. In the
first phase 2, where VCMR leaves HOLD at VREF, VCM - VCMR then ran 0.7 mV beyond its final level
for about 1 us, and OUT dipped by up to 60 uV (ff sample 2, 1 us into phase 2). The model, without
it, was 7 uV high on the first frame's mean (model_frame1 at 0.30 to 0.35 of its band) and missed
model_startup_ripple by that dip (run on commit 80a109c, ff).

Fix: in its phase each twin approaches a level with a time constant. The level is read from the
edge run over the last 0.5 us of the twin's first phase, and the time constant from an AC run with
the phase switch closed (capacitance over the conductance that the resistor adds, at 200 kHz: 0.77
and 1.33 us at tt, 0.63 and 1.08 us at ff). On commit 3eeedbd the model's dip is -63.6 uV against
the transistors' -60.7 uV at ff sample 2, and model_frame1 reads -0.043 to -0.025 at ff.

## Kicks at OUT as CLEAR falls and at every PH2 edge

On commit 3eeedbd the null amplifier moved OUT by up to 82 uV as CLEAR fell, and model_startup_ripple
missed at 7 of its 15 runs. The null core's resizing for flicker noise (a 1500/1 um pair, 16 pF
storage, 5 um input switches) changed both effects at OUT. On commit f993f54 (`signoff sim
signoff/narcaz.toml model --corner C --schematic -j 2` at tt, ss and ff, with OUT and INP added to
the edge run's table, which moves no parameter) the row missed at all 14 runs that finished, from
-8.23 (ss) to -1.78 (ff) of its band, and ss sample 3 did not finish (doc/notes/model-bench-runs.md).
After the row's low-pass the transistors' OUT shows these events, none of which the model held:

| Event | Low-passed excursion of OUT | Where it is largest |
|---|---|---|
| CLEAR falls | -200 uV, then +105 uV, within 300 ns | ff sample 2 |
| PH2 rises | -18 to -44 uV, then +39 to +109 uV | ss sample 3 |
| PH2 falls | +18 to +44 uV, then -37 to -102 uV | ss sample 3 |

The unfiltered ripple after READY grew from 59 to 100 uVpp to 311 to 632 uVpp.

As CLEAR falls, PH1 joins no to VCN and the null amplifier leaves its output limit. Where no sits
in its high limit (vos_null positive), the fold node fold_n has followed it up through the output
cascode in triode, and it now returns by tens of millivolts (46 mV at tt sample 2) with a time
constant of about 45 ns. The drain overlap of the null pair's INN device returns the charge to OUT,
22 fC there. Where no sits in its low limit the fold node stays put and OUT does not move. OUT
answers a charge on it as the main amplifier's loop does. It jumps by the charge over about 26 pF,
swings through zero after 20 ns and is back after about 100 ns, so that the answer holds no area.

At each PH2 edge the input switches put a charge on INP, which drains through the bridge's 1.5 kOhm,
and OUT follows INP. The area of INP's excursion is the charge times the source's resistance, 3.4
to 4.5 pV s at tt and ss and 1.8 to 2.2 pV s at ff. At a PH2 rise NP, charged to OUT, joins INP,
and the area grows by 6.3 to 7.1 ns times OUT - INP (tt and ss), which is the main amplifier's raw
offset at the first PH2 rise. The two rises of the edge run give that share, so it is loosely set
where the raw offset is small (2.0 to 13.5 ns at ff samples 1, 2 and 4, with 19 to 29 uV before the
first rise), and then it hardly matters. A faster lobe of the opposite sign comes from the charge
that reaches OUT directly.

Fix (commit f6a6d12): the model holds both paths (doc/notes/model.md). The edge run reads the
current that null_core draws from INN through a source of 0 V in series with its pin, and a fifth
block run puts a test charge of 30 fC on OUT in the state before CLEAR falls. As CLEAR falls, the
model releases the measured charge with the delay of that current and adds OUT's measured answer
to it. At each PH2 edge it puts on INP an exponential decay with the area and delay of INP's
excursion at the second PH2 rise or fall of the edge run, plus the share at a rise, and its main
amplifier follows INP with its one pole at f_main. The direct lobe is not held.

| Attempt | Commit, command | model_startup_ripple, tt | ss | ff |
|---|---|---|---|---|
| none | f993f54, bench at each corner | -5.02 to -3.01 | -8.23 to -2.08, sample 3 failed | -7.34 to -1.78 |
| 1: OUT's area and the share at each PH2 edge as an impulse into the pole at f_main, the CLEAR release computed from the response | f993f54, by hand from the runs' tables, the probed edge decks and response decks run by hand | 0.09 to 0.42 | 0.13 to 1.14, without sample 3 | -0.09 to 0.55 |
| 2: OUT's area, INP's delay, the share and the CLEAR release in the model | 11d2ffd, bench at each corner | 0.09 to 0.29 | 0.09 to 1.22 | -0.05 to 0.50 |
| 3: as 2, with OUT following INP at f_follow, the -3 dB frequency of OUT against INP (5.0 to 8.9 MHz at ss against f_main of 7.6 to 11.6 MHz) | 11d2ffd, `python3 scripts/model.py --again` on the runs of 2 with f_follow from an AC run of the main deck by hand | not run | -1.24 to 0.32 | -0.17 to 0.50 |
| 4: as 2, with the charge that the INN pin carries in the first 10 or 30 ns of each PH2 edge on OUT, answered as the CLEAR charge | 11d2ffd, by hand from the runs of 2 | not run | -2.36 to -0.16 | -0.66 to 0.51 |
| 5: as 2, with INP's area in place of OUT's | f6a6d12, bench at each corner | -0.20 to 0.06 | 0.04 to 0.84 | -0.21 to 0.50 |

Attempt 1 missed at ss, where the single pole overstates the low-passed kicks by 10 to 20 percent.
In attempt 2, ss sample 3 missed at 1.22 (model 379.6 uVpp against 338.4). The kicks' areas at OUT
exceed INP's by up to 15 percent, the part of OUT's excursion that a slow tail of the main
amplifier's answer holds, which the row's low-pass hardly sees. Attempt 3 missed at ss nominal, where
the -3 dB frequency of OUT against INP is lowered by a slow doublet (a delay of 44 ns at 1 MHz
against 28 ns of its pole) and understates how fast OUT answers. Attempt 4 cut the main lobes along
with adding the fast ones. Attempt 5 is kept. The row's largest figure is 0.84 at ss sample 3 and
0.50 at ff sample 2, where the CLEAR kick alone sets the peak to peak.
