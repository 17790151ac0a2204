# Real-number model and its bench

## The model

rtl/narcaz_model.sv steps the two loops of narcaz on a fixed time step (1 ns by default) in real
arithmetic, driven by the sequencer's PH1, PH2, CLEAR, HOLD and PD. Voltages are taken from VREF.

| Part | Equation |
|---|---|
| main amplifier in unity gain | error = vos_main + k_main (vcm - vcmr), reached with a single pole at f_main |
| null amplifier output current | i = gm_null (vd + vos_null + k_null (vcnr - vcn)) - no gm_null / a_null, vd = INP - OUT in phase 2 and 0 otherwise |
| phase 1 | (c_n + c_no) dvcn/dt = i, no = vcn, vcnr = 0 |
| phase 2 | (c_m + c_no) dvcm/dt = i, no = vcm, vcmr = 0 |
| gaps | c_no dno/dt = i, every storage node held |
| held node | dv/dt = droop of that node |
| switch closing | no shares its charge with the storage node it joins |
| switch opening | each node steps by the amount its block run measured |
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
| null | PH2 high, OUT, vcn and vcnr forced; a sweep of OUT through the point where no crosses VREF, a sweep of vcn with OUT moved by 200 uV, AC at 100 kHz | vos_null, a_null, k_null from the two crossings, gm_null / (c_m + c_no) |
| capacitance | every switch open, each node tied to VREF's level through 1 MOhm, AC current at 1 MHz | c_no, c_n, c_m from the imaginary part of each admittance |
| edges | two frames driven on forced pins after a reset, then 20 us with every switch open | steps of vcn, vcnr and no as PH1 opens, of vcm, vcmr and no as PH2 opens, of vcm and vcmr as HOLD opens, and the droop of each storage node |

Every deck prints the threshold shift (delvto) of every MOS of bias, main_amp and null_core by the
names in the netlist before its analysis. The bench compares them with the offset run and stops on
any difference (review R17); each run prints the count and one device's value from both runs. The
offset run is benches/offset.sp itself, with the threshold lines added and, for the stress case,
the clock and the run stretched.

## Agreement

`signoff sim signoff/narcaz.toml model --corner C` at each corner, nominal and four mismatch
samples, on commit f30bcfa:

| Corner | Model minus transistors (uV) | Transistors' offset (uV) | VCN - VCNR, model error (%) | VCM - VCMR, model error (%) | Ripple, nominal (uVpp) |
|---|---|---|---|---|---|
| tt | 0.17 to 0.35 | -1.27 to 0.81 | -0.04 to 0.20 | 0.11 to 0.17 | 5.2 |
| ss | -0.16 to 0.02 | -1.12 to 0.82 | -0.02 to 0.32 | 0.05 to 0.14 | 0.7 |
| ff | 0.34 to 0.53 | -1.38 to 0.87 | 0.02 to 0.11 | 0.09 to 0.62 | 6.4 |
| ss_rlow | -0.01 to 0.23 | -1.15 to 0.87 | -0.07 to 0.29 | 0.08 to 0.27 | 1.3 |
| ff_rhigh | 0.30 to 0.45 | -1.14 to 0.74 | 0.05 to 0.13 | 0.08 to 0.50 | 5.1 |

The storage levels reach -17 to +7 mV for VCN - VCNR and -5 to +6 mV for VCM - VCMR over these
samples, so the level rows judge the model on the gains and offsets of both amplifiers, which the
microvolt offsets cannot.

In the stress case (`signoff sim signoff/narcaz.toml model_stress --corner ff`, CLK at 25 kHz,
same commit) each storage node droops by 6 to 11 V/s and the twins cancel it: the model reads
0.51 uV against the transistors' 0.46 uV, with 40 uVpp of ripple. With the droop of vcm alone left
out of the model (tests/faults/model_without_main_droop.patch, applied to a copy, on commit
49be931 before the main amplifier's resizing) the model read 21.1 uV against 0.49 uV, which shows
the size of that one term and fails model_stress.

## Faults

| Fault | Caught by | Effect on the model |
|---|---|---|
| model_without_main_droop | model_stress: 20.6 uV against 10 (commit 49be931) | as above |
| aux_degeneration_length (main aux source resistors 200 um long) | doublet_min: 35 kHz at tt against 100 (commit 49be931) | k_main falls from 0.085 to 0.016, so each correction needs five times the storage level and settles five times slower |

The circuit fault moves the model's figures and the transistors' together. On commit a5d00f1, with
the patch applied to a copy (`signoff sim signoff/narcaz.toml model --corner tt` and
`model_stress --corner ff`):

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
cdd493f).

## What the model leaves out

The channel charge drawn as a switch closes is not modelled beyond the charge shared with no,
because the loop that the switch joins corrects it within its phase. The twins are refreshed at
once rather than through their 150 kOhm resistors, the main amplifier has one pole, and each droop
is a constant slope measured at the working levels.

VREF is the model's ground. The edge run of the CI sign-off run at ff, sample 2 (commit 9c1a0cc,
edges.txt of the model bench) shows what that leaves out. VREF itself jumps by about 2 mV at each
switch edge and is back within 0.3 us, and while PH1 and PH2 are high the twins sit about 2 mV above
VREF, held there by the leakage of the twin nodes' dummy drains through the 150 kOhm resistors.
Both reach a storage node and its twin alike, and only the difference of each pair drives an aux
pair, so the model's levels still agree within 0.62 percent. The steps are read on the absolute
node voltages 5 ns before and 20 ns after each edge, so the VREF kick does not enter them.

## Noise folding

scripts/fold.py (bench fold) runs .noise on the null amplifier in the null run's set-up, with OUT
where no crosses VREF, and takes the noise at no referred to OUT as the null amplifier's input
noise from 1 Hz to 100 MHz. It turns that spectrum into a sequence at 50 ns steps with phases from a
fixed seed, feeds it to the model's null input for 50 ms of operation at 10 ns steps, and prints
the mean density of the model's error over 100 Hz to 1 kHz after the first 5 ms (Welch, 10 ms
Hann segments), where the folded spectrum is flat.

`signoff sim signoff/narcaz.toml fold --corner C` on commit f30bcfa:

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
