# narcaz

narcaz is a continuous auto-zero precision amplifier for the bridge front end of an automotive
pressure and strain sensing chip, on SKY130 (sky130A). Its main path never leaves the input. A
two-stage Miller main amplifier carries the signal, and a folded-cascode null amplifier nulls its
own offset in phase 1 and the main amplifier's offset in phase 2, each time through an auxiliary
input pair whose gate sits on a cap_mim_m3_1 storage capacitor. A beta-multiplier bias,
transmission-gate switches and a sequencer for sky130_fd_sc_hd complete the IP. It runs from 1.62
to 1.98 V and -40 to 125 C with a 200 kHz clock, and powers down between measurement bursts.

```
          INP ───────────────────────────────+┐
          INN ───────────────────────────────-┤ main_amp        ├── OUT ── 20 pF ∥ 100 kΩ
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
 bias: beta multiplier, start-up, power-down ── VBN VBP VBNC VBPC VREF
 sequencer (rtl/sequencer.sv) ── CLK, PD in; PH1 PH2 CLEAR HOLD READY out
```

## Results

Every figure below is from transistor-level schematics (bias, main_amp and null_core as SPICE, the
sequencer as RTL in d_cosim, its output buffers as sky130_fd_sc_hd cells), with no layout extracted
yet. The tt column is from `signoff sim signoff/narcaz.toml BENCH --corner tt`; the worst case is
from the whole run `signoff run signoff/narcaz.toml`, which ended in SIGNOFF OPEN (spec/table.md
and spec/values.csv under build/signoff/narcaz/). Corners are tt (1.8 V, 27 C), ss (1.62 V,
-40 C, high R and C) and ff (1.98 V, 125 C, low R and C).

| Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| offset, 10 mismatch samples at 1.62 and 1.98 V | within 60 uV | -2.2 to 3.5 uV | 3.6 uV, ff 1.98 V sample 2 | met |
| unity-gain frequency, phase 2 | at least 2 MHz at ss, 125 C | 2.85 MHz (at 125 C) | 2.65 MHz, ss 125 C | met |
| phase margin, phase 1 | at least 55 deg | 74.1 deg | 64.1 deg, ff | met |
| phase margin, null self-loop in phase 1 | at least 55 deg | 89.0 deg | 88.9 deg, ff | met |
| phase margin, phase 2 | at least 55 deg | 72.2 deg | 61.4 deg, ff | met |
| doublet fz, phase 2 | reported; project row at least 100 kHz | 164 kHz | 144 kHz, ss | met |
| A_null, NP to NO (project row) | at least 80 dB | 87.9 dB | 85.9 dB, ff | met |
| wake to READY, offset within 100 uV, 8 samples | at most 100 us at ss | 59.0 us | 59.0 us, ss | met |
| power-down analog current | at most 500 nA at ff | 0.088 nA | 5.3 nA, ff | met |
| active analog current | at most 220 uA at tt | 176 uA | | met |
| tracking error, 0.2 Vpp 1 kHz, typical | at most 0.5 mV at tt | 0.065 mV | | met |
| tracking error, 0.2 Vpp 1 kHz, every corner | at most 1 mV | 0.065 mV | 0.074 mV, ff | met |
| bias start-up after PD falls or a supply ramp | at most 10 us | 0.82 us | 0.99 us, ff | met |
| input noise at 100 Hz, phase 1 (stretch, .noise estimate) | at most 60 nV/rtHz | 61.5 nV/rtHz | 67.4 nV/rtHz, ff | missed |
| input noise at 100 Hz, phase 2 (stretch, .noise estimate) | at most 60 nV/rtHz | 654 nV/rtHz | 711 nV/rtHz, ff | missed |
| model agreement, ripple, logic bench, reset test, flow | see signoff/pending | | | not built |

The noise rows are .noise estimates with the switches held, so they omit auto-zero folding. In
phase 2 the held estimate is dominated by the flicker noise of the small null-amplifier input
pair. Auto-zeroing is expected to suppress that part in a running frame, but no simulation here
shows it.

One offset run (110 us of the whole circuit at the tolerances of doc/notes/offset-convergence.md)
takes 10.9 s of CPU time at tt. In the whole sign-off run of `.ci/run` on a fresh clone, the
spec check took 213 s on 8 cores.

![tracking at tt](doc/track_tt.png)

## Set-up

Two commands, on a machine with the tools below:

```
make track    # main job: the whole circuit tracking a 0.2 Vpp 1 kHz sine at tt, plot in doc/track_tt.png
make check    # tests: pytest, the drawn null_core (signoff/null_core.toml), then the whole sign-off run (signoff/narcaz.toml)
```

`make check` ends with the sign-off verdict. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is listed in signoff/pending, which CI prints.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command, installed on the machine (`signoff help`); it runs the benches at the corners and judges every figure against signoff/narcaz.limits.toml |
| ngspice 45 with XSPICE d_cosim | all benches |
| Icarus Verilog 13 | the sequencer, co-simulated in the whole-circuit benches |
| sky130A under $PDK_ROOT | device models, sky130_fd_sc_hd cells |
| Python 3 with numpy, scipy, pytest, matplotlib | gm/ID tables, measurements, tests and plots (requirements.txt) |

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | bias, main_amp, null_core, and the analog top level narcaz_analog |
| layout/ | the gdstk script of the null_core layout (`make layout` writes build/gds/null_core.gds) |
| rtl/ | the sequencer and the wrapper that d_cosim loads |
| benches/ | one ngspice deck a bench, and narcaz.inc, which joins the analog top level to the sequencer |
| scripts/ | gm/ID tables (`make gmid`), measurements that the benches' post steps call, plots |
| signoff/ | the locked limits, the configurations of the whole circuit (narcaz) and of the drawn null_core, and the pending list |
| doc/ | the design review table and the design notes |
