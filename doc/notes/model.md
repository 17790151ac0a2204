# Real-number model and its bench

## The model

rtl/narcaz_model.sv steps the two loops of narcaz on a fixed time step (1 ns by default) in real
arithmetic, driven by the sequencer's PH1, PH2, CLEAR, HOLD and PD. Storage voltages are taken
from VREF, and OUT and INP from the source.

| Part | Equation |
|---|---|
| main amplifier in unity gain | error = vos_main + k_main (vcm - vcmr) + INP, reached with a single pole at f_main |
| INP at a PH2 edge | INP jumps by area / tau and decays with tau: area kick_ph2_rise + share_ph2 (OUT - INP) as PH2 rises, kick_ph2_fall as it falls, tau at least the time step |
| OUT as CLEAR falls | null_core takes charge_clear from OUT, released with tau_clear, and OUT adds the convolution of that current with out_response, its answer to a unit charge |
| null amplifier output current | i = gm_null (vd + vos_null + k_null (vcnr - vcn)) - no gm_null / a_null, vd = INP - OUT in phase 2 and 0 otherwise |
| null amplifier output | no, and the storage node that it drives, between no_low and no_high |
| phase 1 | (c_n + c_no) dvcn/dt = i, no = vcn; vcnr approaches level_vcnr with tau_vcnr |
| phase 2 | (c_m + c_no) dvcm/dt = i, no = vcm; vcmr approaches level_vcmr with tau_vcmr |
| gaps | c_no dno/dt = i, every storage node held |
| held node | dv/dt = droop of that node |
| switch closing | no shares its charge with the storage node it joins |
| switch opening | each node steps by the amount its block run measured |
| HOLD falling (with the first PH1 fall) | vcm and vcmr step, and vcn and vcnr take an extra step |
| CLEAR, HOLD | vcn and vcnr, or vcm and vcmr, at 0 |

The frame statistics (mean and peak-to-peak of the error from one PH1 rise to the next) are kept
for the logic bench. An optional sequence at the null amplifier's input (`+null_noise=FILE`)
serves the noise folding bench.

## Parameters from block runs

scripts/model.py is a signoff command run once for each corner and sample. Each block run is a
deck of the offset bench's own hierarchy (benches/stimulus.inc with its one `xdut`), with the
sequencer's outputs and the nodes under test forced by sources on hierarchical names. The block
runs leave out the sequencer's co-simulation element, whose outputs they force anyway, because
ngspice cannot start a co-simulation again for a second analysis in the same deck: it warns, and a
null run once waited without end. Every kit device, the standard-cell buffers among them, stays in
place.

| Run | Set-up | Parameters |
|---|---|---|
| main | CLEAR high, HOLD low, vcm and vcmr forced to VREF and to VREF ± 1 mV, then AC on vcm | vos_main, k_main, f_main (-3 dB of OUT against vcm) |
| null | PH2 high, OUT, vcn and vcnr forced; a sweep of OUT through the point where no crosses VREF, a sweep of vcn with OUT moved by 200 uV, AC at 100 kHz | vos_null, a_null, k_null from the two crossings, gm_null / (c_m + c_no), no_low and no_high from the ends of the coarse sweep |
| capacitance | every switch open, each node tied to VREF's level through 1 MOhm, AC current at 1 MHz; then each twin with its phase switch closed, AC current at 200 kHz | c_no, c_n, c_m from the imaginary part of each admittance; tau_vcnr and tau_vcmr, each twin's capacitance over the conductance that its resistor adds |
| edges | two frames after a reset, the sequencer's buffers driven with the 1 ns ramps of its bridges, then 20 us with every switch open; null_core's INN pin through a source of 0 V | steps of vcn, vcnr and no as PH1 opens, of vcm, vcmr and no as PH2 opens, of vcm and vcmr as HOLD opens and the extra step of vcn and vcnr there, each twin's level at the end of its first phase, the droop of each storage node; the area and delay of INP's excursion over 300 ns at the second PH2 rise and fall (kick_ph2_rise, kick_ph2_fall, tau_ph2_rise, tau_ph2_fall), its growth with OUT - INP between the two rises (share_ph2), and the charge and delay of the INN current over 200 ns after CLEAR falls (charge_clear, tau_clear) |
| response | every phase low, CLEAR and HOLD high, a test charge of 30 fC on OUT at 1 us | OUT's answer per coulomb every 2 ns for 400 ns from the charge's centre (out_response, response_step) |

A storage node's step is read from 50 ns before to 1 us after its edge, less its droop over that
microsecond, because the node settles for about 0.3 us after VREF's kick at the edge; the step of
no is read 20 ns after the edge. A delay is an excursion's first moment in time over its area. A
negative one (INP swinging both ways at the PH2 fall at ff) is taken as none, and the model then
lets INP decay within one time step. The edge run drives the buffer inputs rather than the phase lines,
because the null pair's step where HOLD and PH1 fall together depends on how both edges reach
null_core, and forced edges missed it by 4.8 uV (doc/notes/model-first-frames.md).

Every deck prints the threshold shift (delvto) of every MOS of bias, main_amp and null_core by the
names in the netlist before its analysis. The bench compares them with the offset run and stops on
any difference (review R17); each run prints the count and one device's value from both runs. The
offset run is benches/offset.sp itself, with the threshold lines added and, for the stress case,
the clock and the run stretched.

## Agreement

`signoff sim signoff/narcaz.toml model --corner C --schematic -j 2` at each corner, nominal and four
mismatch samples, on commit f6a6d12 (the schematic of every block, since the resized null core is
not yet drawn):

| Corner | Model minus transistors (uV) | Transistors' offset (uV) | VCN - VCNR, model error (%) | VCM - VCMR, model error (%) | Ripple, model (uVpp) |
|---|---|---|---|---|---|
| tt | 0.06 to 0.07 | 0.02 to 0.40 | -0.03 to 0.05 | 0.01 | 238 to 294 |
| ss | -0.07 to 0.01 | -0.08 to 0.17 | -0.04 to 0.09 | -0.10 to -0.01 | 298 to 415 |
| ff | 0.23 to 0.25 | -0.12 to 0.28 | -0.65 to -0.04 | 0.05 to 0.31 | 152 to 171 |

The model's ripple now holds the kicks of the PH2 edges at INP (doc/notes/model-first-frames.md),
so the locked stretch row ripple (at most 100 uVpp) is missed from this commit on. Before it the
model held no switch feedthrough and read 0.1 to 5.2 uVpp, while the transistors' ripple after READY
is 311 to 632 uVpp (row model_transistor_ripple).

ss_rlow and ff_rhigh, which the rows do not name, were last run on commit f30bcfa, before the
changes of doc/notes/model-first-frames.md (model minus transistors -0.01 to 0.45 uV).

The storage levels reach -0.3 to +19 mV for VCN - VCNR and -5 to +6 mV for VCM - VCMR over these
samples. They follow the raw offsets over the aux gains, so the level rows judge the offsets and
aux gains of both amplifiers, and nothing else: both loops null the model and the transistors
alike, whatever the model's steps, droops, gm_null, c_no or f_main.

In the stress case (`signoff sim signoff/narcaz.toml model_stress --corner ff --schematic`, CLK at
10 kHz, commit 9314435) vcn and vcnr droop by 9.8 V/s and vcm and vcmr by 2.2 V/s, and the twins
cancel it: the model reads 0.43 uV against the transistors' 0.29 uV. The row therefore fails a model
whose droop terms no longer cancel within a pair, as in the fault model_without_main_droop (15.2 uV,
below), and not a model with every droop zeroed. The clock was eight times slower until the null
core's 16 pF main storage cut the main pair's droop to a quarter, after which that fault moved the
row by only 6.2 uV against its limit of 10 (commit f993f54 as well, where it had read 17.9 uV on the
old core at commit a31dfab).

## The first frames after CLEAR falls

For two frames after CLEAR falls the loops have not yet nulled the model's terms. The main
amplifier's raw offset stands at OUT until the first phase 2 corrects it, the null pair is nulled
for the first time, and each storage pair takes its first steps. The bench reads the same figures
from the model's table and from its own offset run, which writes CLEAR beside the error and the
storage nodes (startup.txt), and prints model minus transistors:

| Row | Figure | Limit |
|---|---|---|
| model_frame1, model_frame2 | mean of OUT minus source over each frame, as a share of the band of 10 percent of the transistors' mean or 20 uV, whichever is larger | within ±1 |
| model_step_null | step of VCN - VCNR from 50 ns before to 1 us after each PH1 fall, the larger difference of the two | within ±1 uV |
| model_step_main | the same on VCM - VCMR at each PH2 fall | within ±1 uV |
| model_startup_ripple | peak to peak of OUT minus source over both frames, each waveform through a first-order low-pass at f_main, as a share of the band of model_frame1 | within ±1 |

The step limit follows from how the model takes its steps. Each comes from an edge run of the same
devices, drawn alike (review R17), at the same levels and with the same buffered edges, so the
level dependence of the channel charge and the numerical error of the runs stay well under 0.1 uV
(the second frame agrees within 0.03 uV). What remains is the pair's own motion in its loop over
the 50 ns before the first edges, while the first corrections still settle, a few tenths of a uV.
1 uV covers it and is 1 percent of a single node's step of about 100 uV, while the pairs step by
-8 to +21 uV over these samples.

The ripple is compared within the model's own bandwidth. The transistors' OUT carries pulses at
every switch edge that last a few nanoseconds, which the low-pass removes. The kicks that outlast
it, at CLEAR's fall and at the PH2 edges, are in the model, and the raw offset and its correction
set the rest of this figure, as they set the frame means, so it has the same band.

`signoff sim signoff/narcaz.toml model --corner C --schematic -j 2`, commit f6a6d12, nominal and four
samples:

| Corner | First frame, transistors (uV) | model_frame1 | model_frame2 | model_step_null (uV) | model_step_main (uV) | model_startup_ripple | Transistors' ripple after READY, unfiltered (uVpp) |
|---|---|---|---|---|---|---|---|
| tt | -163.4 to 131.9 | -0.016 to 0.012 | -0.023 to 0.019 | -0.070 to -0.059 | -0.21 to 0.24 | -0.20 to 0.06 | 420 to 428 |
| ss | -273.8 to 73.6 | -0.052 to -0.012 | -0.097 to 0.005 | -0.66 to -0.58 | -0.25 to 0.67 | 0.04 to 0.84 | 311 to 323 |
| ff | -32.8 to 231.1 | 0.033 to 0.052 | -0.042 to -0.022 | 0.016 to 0.021 | 0.22 to 0.39 | -0.21 to 0.50 | 621 to 632 |

Every row holds at all 15 runs, on the schematic, and model_startup_ripple has left signoff/pending.
It reads 0.84 at ss sample 3 (model 367.0 uVpp
against 338.4) and 0.50 at ff sample 2, where the kick at CLEAR's fall alone sets the peak to peak.
Without the kicks (commit f993f54) it missed at every run, from -8.23 to -1.78 of its band. The step
rows at ss read as they did on f993f54 before the kicks (-0.66 to -0.60 uV for model_step_null).
The transistors' raw ripple after READY, which the stretch row model_transistor_ripple reports, is
the feedthrough at the switch edges, pulses of some hundred microvolts that outlast neither the
low-pass nor the model's own pole.

## What the rows catch

`python3 scripts/model.py --again RUN --change PATTERN=FACTOR` runs the model alone again on the
parameters of a finished run of the bench, changed, and prints every figure against that run's
transistor tables. On the five tt runs of commit f6a6d12, runs outside their row's limit out of
five:

| Model changed | model_agreement | level rows | model_frame1, model_frame2 | model_step_null | model_step_main | model_startup_ripple |
|---|---|---|---|---|---|---|
| none | 0 | 0 | 0 | 0 | 0 | 0 (up to -0.20) |
| every step zeroed (`step_*=0`) | 0 | 0 | 0 | 5 (up to -9.37 uV) | 5 (up to -3.04 uV) | 0 |
| every droop zeroed (`droop_*=0`) | 0 | 0 | 0 | 0 | 0 | 0 |
| gm_null halved | 0 | 0 | 0 (up to -0.90) | 1 (up to 1.00 uV) | 5 (up to 3.14 uV) | 0 |
| gm_null doubled | 0 | 0 | 0 (up to 0.43) | 0 | 0 | 0 |
| c_no doubled | 0 | 0 | 0 | 0 | 0 | 0 |
| f_main halved | 0 | 0 | 0 | 0 | 0 | 2 (up to -1.72) |
| no kick at the PH2 edges (`kick_ph2_*=0`) | 0 | 0 | 0 | 0 | 0 | 5 (up to -4.50) |
| no share at a PH2 rise (`share_ph2=0`) | 0 | 0 | 0 | 0 | 0 | 0 (up to -0.75) |
| INP's delays tripled (`tau_ph2_*=3`) | 0 | 0 | 0 | 0 | 0 | 0 (up to -0.63) |
| no charge as CLEAR falls (`charge_clear=0`) | 0 | 0 | 0 | 0 | 0 | 3 (up to -3.04) |
| that charge doubled (`charge_clear=2`) | 0 | 0 | 0 | 0 | 0 | 3 (up to 3.17) |
| OUT's answer doubled (`out_response=2`) | 0 | 0 | 0 | 0 | 0 | 3 (up to 3.17) |

The step rows catch a model without its injected charge, and a null amplifier too weak to settle
the first corrections. The twins cancel the droop in the first frames as in the settled ones, a
larger gm_null settles the first correction sooner within the band of 20 uV, and a doubled c_no
moves the frame means by under 0.5 uV, so no row sees those three. model_startup_ripple catches a
model without the kicks of the PH2 edges, a slower main pole, and a CLEAR charge or answer that is
missing or doubled in the three samples whose null amplifier sits in its high limit at wake. It
does not see the share, which moves only the first PH2 rise by 6.4 ns times the raw offset, nor the
drain's delay.

## Faults

| Fault | Caught by | Effect on the model |
|---|---|---|
| model_without_main_injection (no step of vcm and vcmr as PH2 opens) | model_step_main: -3.04 to -1.54 uV at tt against ±1, every run (commit b2a016a) | every other model row holds, below |
| model_without_main_droop | model_stress: 15.2 uV against 10 (commit 9314435) | the clean model reads 0.14 uV in the same run |
| aux_degeneration_length (main aux source resistors 200 um long) | doublet_min: 35 kHz at tt against 100 (commit 49be931) | k_main falls from 0.085 to 0.016, so each correction needs five times the storage level and settles five times slower |

With model_without_main_injection applied to a copy of commit b2a016a (`signoff sim
signoff/narcaz.toml model --corner tt --schematic -j 2`), every model row over the nominal run and
four samples:

| Row | Clean, tt | Fault, tt |
|---|---|---|
| model_agreement (uV) | 0.06 to 0.07 | -0.15 to -0.06 |
| model_vcn_level (%) | -0.03 to 0.05 | -0.03 to 0.05 |
| model_vcm_level (%) | 0.01 | -0.14 to -0.06 |
| model_frame1 | -0.016 to 0.012 | -0.017 to 0.011 |
| model_frame2 | -0.023 to 0.019 | -0.033 to 0.011 |
| model_step_null (uV) | -0.070 to -0.059 | -0.070 to -0.059 |
| model_step_main (uV) | -0.21 to 0.24 | -3.04 to -1.54 |
| model_startup_ripple | -0.20 to 0.06 | -0.20 to 0.06 |

Without the injected charge the loops still null the offset and the levels to within a fraction of
a microvolt and a percent, so only the step row sees it. The resized null core's main switches
leave -6 to +28 uV on vcm as PH2 opens, against about 50 uV before, so the fault moves the row by less
than it did at commit a31dfab (-18.6 to +7.6 uV) but still by 1.5 times its limit or more. With
model_without_main_droop the stress run of commit 9314435 reads model minus transistors 15.21 uV
(model 15.50 uV against 0.29 uV).

The circuit fault aux_degeneration_length moves the model's figures and the transistors' together.
On commit a5d00f1, with the patch applied to a copy (`signoff sim signoff/narcaz.toml model
--corner tt` and `model_stress --corner ff`):

| Run | Model offset, clean (uV) | Transistors, clean (uV) | Model offset, fault (uV) | Transistors, fault (uV) | VCM - VCMR, clean (mV) | VCM - VCMR, fault (mV) |
|---|---|---|---|---|---|---|
| tt | 0.69 | 0.45 | 3.79 | 3.47 | -1.73 | -6.80 |
| tt sample 1 | 1.12 | 0.81 | -8.91 | -8.83 | 3.39 | 17.96 |
| tt sample 2 | -0.72 | -1.08 | -11.74 | -11.73 | 3.07 | 19.95 |
| tt sample 3 | 0.47 | 0.21 | 7.56 | 7.14 | -2.88 | -14.18 |
| tt sample 4 | -1.10 | -1.27 | -9.93 | -9.64 | 2.78 | 18.83 |
| stress, ff | 0.51 | 0.46 | 0.29 | 0.42 | -2.1 | -20.1 |

Every agreement row still holds under the fault (model minus transistors at most 0.42 uV, levels
within 0.25 percent), as it should for a model whose parameters come from the faulty blocks. On
commit 49be931, before the null run had its own tolerances, the null run of one sample lost its
operating point under this fault; after the main amplifier's resizing two ss samples of the clean
design failed the same way at the main run's tolerances, and the null run now has its own (commit
cdd493f). This fault was not rerun on the model of this note.

## What the model leaves out

The channel charge drawn as a switch closes is not modelled beyond the charge shared with no,
because the loop that the switch joins corrects it within its phase. The main amplifier has one
pole, and each droop is a constant slope measured at the working levels. A pair held through the
other phase's edges is not stepped there: VCN - VCNR steps by about +4.5 uV as PH2 rises and -5.3 uV
as PH2 falls (tt edge run on commit aac4821), which shifts the null amplifier by k_null times that
in phase 2, and is the likely source of the 0.06 to 0.25 uV by which the model's offset sits above
the transistors' at tt and ff (commit f6a6d12).

VREF is the model's ground. VREF jumps at the switch edges (by 1.2 mV at tt where HOLD and PH1 fall
together) and is back within 0.3 us. It reaches a storage node and its twin alike, and only the
difference of each pair drives an aux pair, so the model's levels agree within 0.65 percent, and
each step is read after the kick has passed. While PH1 and PH2 are high the twins sit above VREF,
held there by the leakage of the twin nodes' dummy drains through the 167 kOhm (tt, 27 C) resistors (2.1 mV at
ff, about a microvolt at tt and ss); the model takes that level and the resistor's time constant.

At OUT the model holds the kicks that outlast the main amplifier's pole (doc/notes/model-first-frames.md).
Left out are the fast lobe at each PH2 edge from the charge that reaches OUT directly, of the
opposite sign to the main one and 18 to 44 uV after the row's low-pass, and the pulses of a few
nanoseconds at every switch edge, which set most of the transistors' raw ripple after READY (311 to
632 uVpp). The model's PH2 kick follows INP through the pole at f_main, measured from the aux pair,
while OUT's own answer to INP has a slow doublet at ss (its -3 dB frequency 5.0 to 8.9 MHz against
f_main of 7.6 to 11.6 MHz), so the model's low-passed kicks there sit up to 15 percent above the
transistors'. The charge at CLEAR's fall and the share at a PH2 rise are the edge run's, at the
same sample, and are not recomputed when a bench replaces the raw offsets (the logic bench's wake
case).

## Noise folding

scripts/fold.py (bench fold) runs .noise on the null amplifier in the null run's set-up, with OUT
where no crosses VREF, and takes the noise at no referred to OUT as the null amplifier's input
noise from 1 Hz to 100 MHz. It turns that spectrum into a sequence at 50 ns steps with phases from a
fixed seed, feeds it to the model's null input for 50 ms of operation at 10 ns steps, and prints
the mean density of the model's error over 100 Hz to 1 kHz after the first 5 ms (Welch, 10 ms
Hann segments), where the folded spectrum is flat.

`signoff sim signoff/narcaz.toml fold --corner C` on commit f30bcfa, before the model's output
limits and refreshed twins (not rerun since):

| Corner | Folded phase-2 noise (nV/rtHz) |
|---|---|
| tt | 219 |
| ss | 198 |
| ff | 264 |
| ss_rlow | 215 |
| ff_rhigh | 247 |

With the resized null core and the model's kicks (commit 9314435, `signoff sim signoff/narcaz.toml
fold --corner tt --schematic -j 2`) the figure is 166 nV/rtHz at tt, with 32 nV/rtHz of the null
amplifier's own noise at 100 Hz. The other corners were not run on that commit.

Auto-zeroing removes the null amplifier's flicker noise at 100 Hz (407 nV/rtHz at ff_rhigh in the
same run) but samples its wideband noise, about 46 nV/rtHz from 100 kHz to 1 MHz, once a frame
through the phase-1 self-loop and the phase-2 correction, both several hundred kHz wide. The sample
is held for the frame, so the density at low frequency is that floor multiplied by roughly the
square root of twice the loop bandwidth times the frame, about 4.5. The figure stays above 60
nV/rtHz for the reason of review R14, and the stretch row noise_fold_phase2 is listed as missed.
