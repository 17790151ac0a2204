# narcaz continuous auto-zero amplifier

narcaz is a precision amplifier IP for the bridge front end of an automotive pressure and strain
sensing chip on SKY130 (sky130A). A two-stage Miller main amplifier carries the signal and never
leaves the input. A folded-cascode null amplifier removes the main amplifier's offset through an
auxiliary input pair, and it nulls its own offset in the other half of each cycle in the same way.
Both corrections are held on cap_mim_m3_1 storage capacitors, each with a twin that cancels charge
injection in common mode. A beta-multiplier bias, transmission-gate switches and a sequencer in
sky130_fd_sc_hd complete the IP. It powers down between measurement bursts and wakes to a known
state.

## Features

- Input offset within ±60 uV without trim over process, supply, temperature and mismatch
- Continuous signal path, since the main amplifier is never switched away from the input
- Wake from power-down to a settled correction in at most 100 us, signalled by READY
- Analog supply current of at most 220 uA running (tt) and 500 nA in power-down (ff, 1.98 V, 125 C)
- 1.62 to 1.98 V, -40 to 125 C, 200 kHz clock
- Drives 20 pF in parallel with 100 kOhm in unity gain

## Block diagram

```
          INP ───────────────────────────────+┐
          INN ───────────────────────────────-┤ main_amp         ├── OUT
                                     VCM ── a+┤ two-stage Miller │
                                     VCMR ─ a-┤ + aux pair       │
 ┌─ null_core ────────────────────────────────┼──────────────────────────────┐
 │ INP ──S(PH2)──┐                            │                              │
 │ INN ──S(/PH2)─┴─ NP ─+┐                    │                              │
 │ INN ──────────── NN ─-┤ null amplifier ├─ NO ─S(PH1)─ VCN ─ Cn ··· NAUX a- │
 │       NAUX ───────── a-┤ folded cascode │     └S(PH2)─ VCM ─ Cm ─ a+ main  │
 │       VCNR ───────── a+┤ + aux pair     │ VREF ─S(PH1)─ VCNR ─ Cnr         │
 │                                          VREF ─S(PH2)─ VCMR ─ Cmr         │
 └───────────────────────────────────────────────────────────────────────────┘
 bias: constant-gm beta multiplier, start-up, power-down ── VBN VBNT VBP VBNC VBPC VREF
 sequencer ── CLK, PD in; PH1 PH2 CLEAR HOLD out to null_core, READY out
```

Cn and Cnr are 3.55 pF, Cm and Cmr 16.2 pF. VREF is 0.57 AVDD.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| AVDD | supply | analog | analog supply of bias, main_amp and null_core |
| AVSS | supply | analog | analog ground, reference of the load |
| DVDD | supply | digital | supply of the sequencer and its output buffers, at the same voltage as AVDD |
| DVSS | supply | digital | digital ground |
| INP | input | analog | non-inverting input, from the bridge |
| INN | input | analog | inverting input, connected to OUT for unity gain |
| OUT | output | analog | amplifier output, pulled to AVSS by an NMOS in power-down |
| CLK | input | DVDD | 200 kHz clock, both edges used |
| PD | input | DVDD | power-down, active high, asserted asynchronously and released through a two-stage synchroniser on CLK |
| READY | output | DVDD | high once the correction has settled after a wake, low in power-down |

CLK and PD are CMOS levels. Every bench drives them through 100 Ohm with 2 ns edges.

## Absolute maximum ratings

No stress condition beyond the recommended operating conditions has been simulated, and no
rating beyond them is claimed. The IP is built from the kit's 1.8 V devices (nfet_01v8,
nfet_01v8_lvt, pfet_01v8_lvt, pfet_01v8_hvt), cap_mim_m3_1 and res_high_po, whose limits are
those of the PDK. Every pin must stay between its ground and its supply. The IP contains no ESD
protection, since its pins are nets inside the chip.

## Recommended operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply AVDD, DVDD (equal) | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| CLK frequency | | 200 | | kHz |
| CLK high time | | 2.5 | | us |
| Input common mode (INP) | AVDD/2 - 0.1 | AVDD/2 | AVDD/2 + 0.1 | V |
| Source resistance at INP (bridge) | | 1.5 | | kOhm |
| Load capacitance at OUT, to AVSS | | 20 | | pF |
| Load resistance at OUT, to AVSS | | 100 | | kOhm |

The amplifier has been verified in unity gain only (INN tied to OUT). The input common-mode range
is the one over which the headroom bench holds every current source and cascode at least 50 mV
above saturation. The timing of the sequencer, and with it every figure below, assumes the clock
given here.

## Operation

A frame lasts four CLK periods (20 us at 200 kHz) and is made of eight half-periods, so the
sequencer uses both clock edges. PH1 is high in half-periods 0 to 2 and PH2 in half-periods 4 to 6,
and both are low in the gaps (half-periods 3 and 7). PH1 and PH2 are decoded from one frame
counter and cannot overlap from any state.

| Interval | Null amplifier inputs | Null amplifier output | Main amplifier |
|---|---|---|---|
| PH1 | both on INN | closes its own loop through its aux pair onto Cn | held correction on Cm |
| gap | both on INN | open, every storage node held | held correction on Cm |
| PH2 | INP and INN | integrates the main amplifier's input error onto Cm | correction refreshed |

The null path adds a pole-zero doublet to the phase-2 loop, which is reported in the electrical
characteristics. At 125 C the correction takes more than one frame to settle, because VCMR is
refreshed through its twin's 167 kOhm (tt, 27 C) in phase 2 alone. In the offset bench of the
fresh-clone CI run at 83dac30, VCM - VCMR moves by 356, 99 and 23 uV from one PH2 end to the next
at ff_rhigh, and by 139, 14 and 1 uV at ff, while at tt the first such step is 3.5 uV.

### Power-down and wake

In power-down (PD high) the bias, VREF and every amplifier stage are off, OUT is pulled to AVSS,
each storage node is shorted to its twin, and the sequencer is held in reset.

| Signal | Power-down | Wake window | Running |
|---|---|---|---|
| PH1, PH2 | low | low | as in the frame |
| CLEAR (VCN, VCNR to VREF) | high | high until the first PH1 starts | low |
| HOLD (VCM, VCMR to VREF) | high | high until the first PH1 ends | low |
| READY | low | low | high from the end of the second whole frame |

After PD falls, the reset release passes through the two-stage synchroniser, and the bias gets
two CLK periods to start while CLEAR and HOLD tie all four storage nodes to VREF. The first frame
therefore starts from the same state however long the power-down lasted. CLEAR falls as the first
PH1 begins, and HOLD falls when it ends. Until then OUT follows the input with the main
amplifier's raw offset. READY rises on the twelfth rising CLK edge after PD falls, which at
200 kHz is 55 to 60 us after PD falls, depending on where PD falls within the clock period.

![wake sequence](wake_sequence.png)

The wake sequence above is drawn by `make datasheet` from a run of rtl/sequencer.sv in Icarus
(benches/wake_sequence_tb.sv, PD falling at 2 us and the first CLK rising edge at 1 us, as in the
whole-circuit benches). Dotted lines mark PD falling and READY rising.

![wake waveform](wake_ss.png)

The wake waveform is the wake bench of the sign-off run named under Electrical characteristics
(spec/wake/ss_sample_1: ss, 1.62 V, -40 C, mismatch sample 1), starting with the four storage
nodes at AVSS as after a long power-down. The row wake takes the time from PD falling to READY
high with every later frame average within 100 uV.

### PD at power-up

PD must be high while the supplies ramp, as the chip's power-on reset keeps it. PD is the
sequencer's only reset. If the supplies ramp with PD low, READY can start high and HOLD low. The
bias alone starts within the limit of the row startup both after PD falls and after a 10 us supply
ramp.

### READY and a stopped clock

READY assumes that CLK runs. The sequencer has no clock monitor, so a stopped CLK leaves the last
phase in place and READY high. The held storage nodes then drift with their leakage, and the
offset moves with them. The design review (R8) estimates that at 125 C a
20 percent leakage mismatch between Cm and Cmr moves the offset by about 20 uV per millisecond,
past 60 uV within a few milliseconds. No run has measured this. Where CLK can stop, the chip must
assert PD and wake the IP again before it uses OUT.

## Electrical characteristics

<!-- characteristics begin: generated by scripts/datasheet.py, edit the generator and not this block -->

This table is generated by scripts/datasheet.py (`make datasheet`) from
build/signoff/narcaz/report.json and spec/values.csv beside it, written by `signoff run
signoff/narcaz.toml` (signoff 1.6c, verdict OPEN). The run started on commit 83dac30. Min and max
are taken over every corner, supply, temperature and mismatch sample that the row ran, and Typ is
the nominal run at tt (1.8 V, 27 C), left empty where the row has no such run.

Source "transistors" is the whole circuit with null_core extracted from its layout (capacitance
only) and bias and main_amp as schematics. "model" is the real-number model with parameters from
block runs at the same corner and sample.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Input offset voltage, before trim | tt, ss, ff; vdd 1.62 and 1.98 V; 10 samples (60 runs) | -2.65 |  | 5.85 | -60 to 60 | uV | transistors | met |
| Input offset voltage, before trim, crossing corners | ss_rlow, ff_rhigh; vdd 1.62 and 1.98 V; 10 samples (40 runs) | -8.03 |  | 1.64 | -60 to 60 | uV | transistors | met |
| Tracking error, 0.2 Vpp 1 kHz sine, unity gain | largest \|OUT - source\| after READY, glitches included, the source being the bridge's voltage behind its 1.5 kOhm; tt | 0.154 | 0.154 | 0.154 | ≤ 0.5 | mV | transistors | met |
| Tracking error, 0.2 Vpp 1 kHz sine, unity gain | largest \|OUT - source\| after READY, glitches included, the source being the bridge's voltage behind its 1.5 kOhm; every corner (5 runs) | 0.121 | 0.154 | 0.195 | ≤ 1 | mV | transistors | met |
| Unity-gain frequency, phase 2 | ss; temp 125 C | 2.90 |  | 2.90 | ≥ 2 | MHz | transistors | met |
| Unity-gain frequency, phase 2 | ss, ff_rhigh; vdd 1.62 and 1.98 V (4 runs) | 2.45 |  | 4.60 | ≥ 2 | MHz | transistors | met |
| Phase margin, phase 1 | every corner (5 runs) | 63.7 | 72.1 | 81.6 | ≥ 55 | deg | transistors | met |
| Phase margin, phase 2 | every corner (5 runs) | 63.5 | 72.1 | 83.0 | ≥ 55 | deg | transistors | met |
| Phase margin, null amplifier self-loop, phase 1 | every corner (5 runs) | 71.4 | 73.6 | 74.9 | ≥ 55 | deg | transistors | met |
| Null path doublet frequency, phase 2 | every corner (5 runs) | 116 | 151 | 203 | ≥ 100 | kHz | transistors | met |
| Wake time, PD falling to READY with offset within 100 uV | ss; 8 samples (8 runs) | 59.0 |  | 59.0 | ≤ 100 | us | transistors | met |
| Bias start-up after PD falls or a supply ramp | every corner (5 runs) | 0.833 | 1.18 | 2.02 | ≤ 10 | us | transistors | met |
| Analog supply current, running | tt | 194 | 194 | 194 | ≤ 220 | uA | transistors | met |
| Analog supply current, power-down | settled, from an operating point with PD high; higher for a time after the supply ramp or after PD rises; ff | 118 |  | 118 | ≤ 500 | nA | transistors | met |
| Input noise density at 100 Hz, phase 1, switches held | every corner (5 runs) | 42.1 | 46.4 | 54.3 | ≤ 60 (stretch) | nV/rtHz | transistors | met (stretch) |
| Input noise density at 100 Hz, phase 2, switches held | every corner (5 runs) | 28.2 | 32.4 | 39.6 | ≤ 60 (stretch) | nV/rtHz | transistors | met (stretch) |
| Input noise density, phase 2 with folding, 100 Hz to 1 kHz | every corner (5 runs) | 159 | 173 | 211 | ≤ 60 (stretch) | nV/rtHz | model | missed (stretch) |
| Clock ripple referred to the input, from the model, which holds no switch feedthrough | every corner (5 runs) | 24.4 | 58.3 | 95.4 | ≤ 100 (stretch) | uVpp | model | met (stretch) |
| Clock ripple, OUT minus source over two frames after READY, unfiltered, with the switch feedthrough at every phase edge | tt, ss, ff; 4 samples (12 runs) | 136 |  | 244 | none (stretch) | uVpp | transistors | measured (stretch); misses 100 uVpp in 12 of 12 runs |

Other rows of the run that are not met: model_step_null, model_startup_ripple (pending).

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss | ss | 1.62 V | -40 C | high |
| ff | ff | 1.98 V | 125 C | low |
| ss_rlow | ss | 1.62 V | -40 C | low |
| ff_rhigh | ff | 1.98 V | 125 C | high |

<!-- characteristics end -->

Taken against the INP pin, where the input switches' charge adds short pulses, the tracking error
misses both limits.

The power-down current is taken 20 to 50 us into a transient that starts from an operating point
solved with PD high, so every internal node starts settled.

The noise rows are .noise estimates on transistors with the switches held, because ngspice has
no periodic noise analysis. They omit auto-zero folding. In phase 2 the held estimate is the null
amplifier's own flicker noise (design review, R14), and the row noise_fold_phase2 gives the
model's estimate with auto-zeroing and folding.

## Typical performance

Unless a caption names another run, each plot below is drawn by `make datasheet` from the run
folders of the sign-off run named under Electrical characteristics.

![offset histogram](offset_histogram.png)

Offset over 300 mismatch samples at 1.62 V (200 at tt, 50 at ss and 50 at ff), from
`make montecarlo` on commit 34df611 with null_core extracted, on the null core before its
resizing; it was not rerun on the resized and redrawn core. The worst sample is 5.8 uV and the
largest sigma 2.0 uV, at ff. The plot is made by that target and not by `make datasheet`.

![loop gain at tt](loop_tt.png)

![loop gain at ff](loop_ff.png)

Loop gain by Tian's method with the switches held, at tt and at ff (1.98 V, 125 C, low R and C),
from the loop1 (phase 1 and the null self-loop) and loop2 (phase 2) benches of the sign-off run.
In phase 2 the null path's integrator turns the phase toward -180 deg at low frequency, and the
phase returns above the doublet.

![tracking at tt](track_tt.png)

Unity-gain tracking of a 0.2 Vpp 1 kHz sine after READY, at tt, from the track bench of the
sign-off run.

![noise](noise.png)

Input noise per corner from the sign-off run's values: the held .noise estimates of both phases
at 100 Hz and the model's folded phase-2 estimate, averaged over 100 Hz to 1 kHz.

Outside CI, `make crossings` on commit 76218b3, on the null core before its resizing, ran each
block's shortest bench at five more crossings of the ranges and at ff_rhigh with a 1.62 V supply.
Every binding figure held. The least A_null was 81.4 dB (ff, 1.62 V, 125 C, low R and C) and the
least phase-2 unity-gain frequency 2.70 MHz (ff_rhigh at 1.62 V). It was not rerun on the resized
and redrawn core.

## Layout

![null_core layout](null_core_layout.png)

Only null_core is drawn (layout/null_core.py, 189.4 by 287.5 um), with both input pairs in common
centroid, dummies and guard rings, and each storage capacitor beside its twin. Its DRC, LVS and
extracted gain are judged by `signoff run signoff/null_core.toml`. The view above is rendered
from build/gds/null_core.gds by `make datasheet` (or `make layout-plot`). bias and main_amp are
schematics. The sequencer was routed by the stock OpenROAD flow into a 60 by 60 um die on commit
31f69e5.
