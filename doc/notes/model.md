# Real-number model and its bench

## The model

rtl/narcaz_model.sv steps the two loops of narcaz on a fixed time step (1 ns by default) in real
arithmetic, driven by the sequencer's PH1, PH2, CLEAR, HOLD and PD. Voltages are taken from VREF.

| Part | Equation |
|---|---|
| main amplifier in unity gain | error = vos_main + k_main (vcm - vcmr), reached with a single pole at f_main |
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
| edges | two frames after a reset, the sequencer's buffers driven with the 1 ns ramps of its bridges, then 20 us with every switch open | steps of vcn, vcnr and no as PH1 opens, of vcm, vcmr and no as PH2 opens, of vcm and vcmr as HOLD opens and the extra step of vcn and vcnr there, each twin's level at the end of its first phase, and the droop of each storage node |

A storage node's step is read from 50 ns before to 1 us after its edge, less its droop over that
microsecond, because the node settles for about 0.3 us after VREF's kick at the edge; the step of
no is read 20 ns after the edge. The edge run drives the buffer inputs rather than the phase lines,
because the null pair's step where HOLD and PH1 fall together depends on how both edges reach
null_core, and forced edges missed it by 4.8 uV (doc/notes/model-first-frames.md).

Every deck prints the threshold shift (delvto) of every MOS of bias, main_amp and null_core by the
names in the netlist before its analysis. The bench compares them with the offset run and stops on
any difference (review R17); each run prints the count and one device's value from both runs. The
offset run is benches/offset.sp itself, with the threshold lines added and, for the stress case,
the clock and the run stretched.

## Agreement

`signoff sim signoff/narcaz.toml model --corner C` at each corner, nominal and four mismatch
samples, on commit 3eeedbd:

| Corner | Model minus transistors (uV) | Transistors' offset (uV) | VCN - VCNR, model error (%) | VCM - VCMR, model error (%) | Ripple, nominal (uVpp) |
|---|---|---|---|---|---|
| tt | 0.17 to 0.35 | -1.27 to 0.81 | -0.01 to 0.20 | 0.11 to 0.20 | 2.1 |
| ss | -0.18 to 0.01 | -1.12 to 0.82 | -0.03 to 0.32 | 0.04 to 0.18 | 0.6 |
| ff | 0.34 to 0.52 | -1.38 to 0.87 | -0.06 to 0.10 | 0.09 to 0.61 | 4.7 |

ss_rlow and ff_rhigh, which the rows do not name, were last run on commit f30bcfa, before the
changes of doc/notes/model-first-frames.md (model minus transistors -0.01 to 0.45 uV).

The storage levels reach -17 to +7 mV for VCN - VCNR and -5 to +6 mV for VCM - VCMR over these
samples. They follow the raw offsets over the aux gains, so the level rows judge the offsets and
aux gains of both amplifiers, and nothing else: both loops null the model and the transistors
alike, whatever the model's steps, droops, gm_null, c_no or f_main.

In the stress case (`signoff sim signoff/narcaz.toml model_stress --corner ff`, CLK at 25 kHz,
commit a31dfab) each storage node droops by 6.3 to 10.8 V/s and the twins cancel it: the model reads
0.50 uV against the transistors' 0.46 uV, with 16 uVpp of ripple. The row therefore fails a model
whose droop terms no longer cancel within a pair, as in the fault model_without_main_droop (17.9 uV,
below), and not a model with every droop zeroed.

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

The ripple is compared within the model's own bandwidth. The transistors' OUT carries the
feedthrough of every switch edge, pulses of up to 50 uV that last about 1 ns, which the model does
not hold. The raw offset and its correction set the rest of this figure, as they set the frame
means, so it has the same band.

`signoff sim signoff/narcaz.toml model --corner C`, commit 3eeedbd, nominal and four samples:

| Corner | First frame, transistors (uV) | model_frame1 | model_frame2 | model_step_null (uV) | model_step_main (uV) | model_startup_ripple | Transistors' ripple after READY, unfiltered (uVpp) |
|---|---|---|---|---|---|---|---|
| tt | -161.2 to 129.2 | -0.010 to 0.005 | 0.003 to 0.018 | -0.011 to 0.013 | -0.11 to 0.11 | -2.00 to -0.34 | 76.0 to 79.5 |
| ss | -270.5 to 71.7 | -0.026 to -0.015 | -0.041 to 0.004 | -0.047 to 0.034 | -0.10 to 0.37 | -1.47 to -0.24 | 59.2 to 62.0 |
| ff | -23.1 to 236.0 | -0.043 to -0.025 | 0.011 to 0.020 | 0.006 to 0.011 | 0.04 to 0.12 | -1.88 to -0.25 | 96.3 to 100.1 |

model_startup_ripple misses at 7 of the 15 runs, by the null amplifier's kick on OUT as CLEAR falls,
which the model does not hold (doc/notes/model-first-frames.md): the low-passed error of the
transistors dips by 46 to 70 uV, or rises by 20 to 40 uV, within 200 ns of CLEAR's fall. The
feedthrough is not removed by the low-pass either. Of it, up to 13 uV per edge is left (at the
PH1 fall where HOLD falls, and at the second PH2 rise), so that from 300 ns after CLEAR's fall on
the two peak-to-peak figures still differ by 0.4 to 19.5 uV, nearly the whole band of 20 uV. The
row is listed in signoff/pending; it needs both terms in the model. The transistors' ripple
after READY, which the stretch row model_transistor_ripple reports, is the feedthrough at the
switch edges: 59 to 100 uVpp against the model's 0.5 to 8.8 uVpp, which the locked ripple row
judges.

## What the rows catch

`python3 scripts/model.py --again RUN --change PATTERN=FACTOR` runs the model alone again on the
parameters of a finished run of the bench, changed, and prints every figure against that run's
transistor tables. On the five tt runs of commit 3eeedbd, runs outside their row's limit out of
five:

| Model changed | model_agreement | level rows | model_frame1, model_frame2 | model_step_null | model_step_main | model_startup_ripple |
|---|---|---|---|---|---|---|
| none | 0 | 0 | 0 | 0 | 0 | 2 |
| every step zeroed (`step_*=0`) | 0 | 0 | 0 | 5 (up to -13.8 uV) | 5 (up to -18.6 uV) | 2 |
| every droop zeroed (`droop_*=0`) | 0 | 0 | 0 | 0 | 0 | 2 |
| gm_null halved | 0 | 0 | 0 (up to 0.80) | 2 (up to 1.45 uV) | 4 (up to 2.09 uV) | 2 |
| gm_null doubled | 0 | 0 | 0 (up to 0.38) | 0 | 0 | 2 |
| c_no doubled | 0 | 0 | 0 | 0 | 0 | 2 |
| f_main halved | 0 | 0 | 0 | 0 | 0 | 2 |

The step rows catch a model without its injected charge, and a null amplifier too weak to settle
the first corrections. The twins cancel the droop in the first frames as in the settled ones, a
larger gm_null or a slower main pole only settles the first correction sooner or later within
the band of 20 uV, and a doubled c_no moves the frame means by under 0.5 uV, so no row sees those
four. model_startup_ripple misses two runs in every case, as with the unchanged model, by the
kick at CLEAR's fall.

## Faults

| Fault | Caught by | Effect on the model |
|---|---|---|
| model_without_main_injection (no step of vcm and vcmr as PH2 opens) | model_step_main: -18.6 to +7.6 uV at tt against ±1, every run (commit a31dfab) | every other model row holds, below |
| model_without_main_droop | model_stress: 17.9 uV against 10 (commit a31dfab) | in the same stress run model_frame1 reads 2.85 and model_step_main 6.3 uV, figures that no row judges at the slow clock |
| aux_degeneration_length (main aux source resistors 200 um long) | doublet_min: 35 kHz at tt against 100 (commit 49be931) | k_main falls from 0.085 to 0.016, so each correction needs five times the storage level and settles five times slower |

With model_without_main_injection applied to a copy of commit a31dfab (`signoff sim
signoff/narcaz.toml model --corner tt`, and `model_stress --corner ff`), every model row:

| Row | Clean, tt | Fault, tt | Clean, stress ff | Fault, stress ff |
|---|---|---|---|---|
| model_agreement (uV) | 0.17 to 0.35 | -1.02 to 0.36 | | |
| model_stress (uV) | | | 0.03 | -0.55 |
| model_vcn_level (%) | -0.01 to 0.20 | -0.01 to 0.20 | -0.03 | -0.03 |
| model_vcm_level (%) | 0.11 to 0.20 | -0.45 to 0.39 | 0.05 | -0.17 |
| model_frame1 | -0.010 to 0.005 | -0.013 to 0.001 | -0.016 | -0.021 |
| model_frame2 | 0.003 to 0.018 | -0.058 to 0.013 | -0.000 | -0.030 |
| model_step_null (uV) | -0.011 to 0.013 | -0.011 to 0.013 | 0.012 | 0.012 |
| model_step_main (uV) | -0.11 to 0.11 | -18.6 to 7.6 | -0.03 | -9.71 |
| model_startup_ripple | -2.00 to -0.34 | -2.05 to -0.35 | 0.16 | 0.16 |
| ripple, model (uVpp) | 1.7 to 8.8 | 0.2 to 8.6 | 16.5 | 18.7 |

The tt columns span the nominal run and four samples. Without the injected charge the loops still
null the offset and the levels to within a microvolt and half a percent, so only the step row
sees it. With model_without_main_droop on the same commit the stress run reads model minus
transistors 17.85 uV (model 18.32 uV against 0.46 uV), and the clean stress run 0.03 uV.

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
in phase 2, and is the likely source of the 0.17 to 0.35 uV by which the model's offset sits above
the transistors' at tt.

VREF is the model's ground. VREF jumps at the switch edges (by 1.2 mV at tt where HOLD and PH1 fall
together) and is back within 0.3 us. It reaches a storage node and its twin alike, and only the
difference of each pair drives an aux pair, so the model's levels agree within 0.61 percent, and
each step is read after the kick has passed. While PH1 and PH2 are high the twins sit above VREF,
held there by the leakage of the twin nodes' dummy drains through the 150 kOhm resistors (2.1 mV at
ff, about a microvolt at tt and ss); the model takes that level and the resistor's time constant.

Two effects at OUT are not in the model. Every switch edge feeds through to OUT as a pulse of up to
50 uV that lasts about 1 ns, so the transistors' ripple after READY is 59 to 100 uVpp (row
model_transistor_ripple) against the model's 0.5 to 8.8 uVpp. The locked ripple row judges the
model's figure, which therefore covers the ripple of the loops and not this feedthrough. As CLEAR
falls the null amplifier comes out of its output limit and moves OUT by up to 82 uV for about 100
ns (doc/notes/model-first-frames.md).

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

Auto-zeroing removes the null amplifier's flicker noise at 100 Hz (407 nV/rtHz at ff_rhigh in the
same run) but samples its wideband noise, about 46 nV/rtHz from 100 kHz to 1 MHz, once a frame
through the phase-1 self-loop and the phase-2 correction, both several hundred kHz wide. The sample
is held for the frame, so the density at low frequency is that floor multiplied by roughly the
square root of twice the loop bandwidth times the frame, about 4.5. The figure stays above 60
nV/rtHz for the reason of review R14, and the stretch row noise_fold_phase2 is listed as missed.
