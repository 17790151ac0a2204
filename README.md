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
 bias: constant-gm beta multiplier, start-up, power-down ── VBN VBNT VBP VBNC VBPC VREF
 sequencer (rtl/sequencer.sv) ── CLK, PD in; PH1 PH2 CLEAR HOLD READY out
```

## Results

The whole circuit is simulated at transistor level: bias and main_amp as schematics, null_core as
the netlist extracted from its drawn layout (capacitance only), the sequencer as RTL in d_cosim
with sky130_fd_sc_hd output buffers. signoff marks these figures "on the schematic" because two of
the three blocks are. The figures are from the whole sign-off run of `.ci/run` on a fresh clone
at commit 83dac30 (`signoff run signoff/narcaz.toml`, spec/table.md under build/signoff/narcaz/).
Its spec check met 36 of 38 items; the two missed model rows below are listed in signoff/pending.
Five corners:

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss | ss | 1.62 V | -40 C | high |
| ff | ff | 1.98 V | 125 C | low |
| ss_rlow | ss | 1.62 V | -40 C | low |
| ff_rhigh | ff | 1.98 V | 125 C | high |

| Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| offset, 10 samples at 1.62 and 1.98 V, tt, ss, ff | within 60 uV | | 5.85 uV, ff 1.62 V sample 5 | met |
| offset, 10 samples at both supplies, ss_rlow and ff_rhigh (project row) | within 60 uV | | -8.03 uV, ff_rhigh 1.62 V sample 2 | met |
| unity-gain frequency, phase 2 | at least 2 MHz at ss, 125 C | | 2.90 MHz, ss 125 C | met |
| unity-gain frequency, phase 2, ss and ff_rhigh at both supplies (project row) | at least 2 MHz | | 2.45 MHz, ff_rhigh 1.62 V | met |
| phase margin, phase 1 | at least 55 deg | 72.1 deg | 63.7 deg, ff | met |
| phase margin, null self-loop in phase 1 | at least 55 deg | 73.6 deg | 71.4 deg, ff | met |
| phase margin, phase 2 | at least 55 deg | 72.1 deg | 63.5 deg, ff | met |
| phase margin, both phases, ff and ff_rhigh at both supplies (project rows) | at least 55 deg | | 63.1 deg, phase 1, ff 1.62 V | met |
| doublet fz, phase 2 (project row) | at least 100 kHz | 151 kHz | 116 kHz, ff_rhigh | met |
| A_null, NP to NO, both supplies (project row) | at least 80 dB | | 84.6 dB, ff 1.62 V | met |
| A_null, 10 samples at ss_rlow and ff, both supplies (project row) | at least 80 dB | | 83.5 dB, ff 1.62 V sample 1 | met |
| headroom above saturation, both phases, over the input range (project rows) | at least 50 mV | 98.3 mV | 89.2 mV, ss_rlow | met |
| headroom, 10 samples at 1.62 V, tt, ss_rlow, ff (project rows) | at least 50 mV | | 76.0 mV, ss_rlow sample 5 | met |
| step of vcn - vcnr as PH1 falls (project row) | within 60 uV | 3.31 uV | 4.88 uV, ff | met |
| step of vcm - vcmr as PH2 falls (project row) | within 60 uV | 2.57 uV | 4.94 uV, ff | met |
| wake to READY, offset within 100 uV, 8 samples | at most 100 us at ss | | 59.0 us, ss | met |
| power-down analog current, settled, from an operating point with PD high; higher for a time after the supply ramp or after PD rises | at most 500 nA at ff | | 118 nA, ff | met |
| active analog current | at most 220 uA at tt | 194.5 uA | | met |
| tracking error, 0.2 Vpp 1 kHz, typical: largest \|OUT - source\| after READY, glitches included, the source being the bridge's voltage behind its 1.5 kOhm | at most 0.5 mV at tt | 0.154 mV | | met |
| tracking error, 0.2 Vpp 1 kHz, every corner: largest \|OUT - source\| after READY, glitches included, the source being the bridge's voltage behind its 1.5 kOhm | at most 1 mV | 0.154 mV | 0.195 mV, ff_rhigh | met |
| bias start-up after PD falls or a supply ramp | at most 10 us | 1.18 us | 2.02 us, ss | met |
| model minus transistors, settled offset, 4 samples at tt, ss, ff | within 20 uV | | 0.27 uV, ff sample 2 | met |
| model minus transistors, VCN - VCNR and VCM - VCMR at the end of the run (project rows) | within 3 percent | | 0.58 percent, VCN, ss sample 2 | met |
| model minus transistors, offset with CLK twenty times slower (project row) | within 10 uV | | 0.13 uV, ff | met |
| model minus transistors, mean error of each of the first two frames after CLEAR falls (project rows) | within 10 percent or 20 uV | | 0.14 of the band, frame 2, ss sample 1 | met |
| model minus transistors, step of VCM - VCMR at PH2's fall in those frames (project row) | within 1 uV | | 0.80 uV, ss sample 1 | met |
| model minus transistors, step of VCN - VCNR at PH1's fall in those frames (project row) | within 1 uV | | -1.45 uV, ss sample 2 | missed, pending |
| model minus transistors, low-passed ripple over those frames (project row) | within 10 percent or 20 uV | | -1.25 of the band, ff sample 2 | missed, pending |
| clock ripple at the input, from the model, which holds no switch feedthrough (stretch) | at most 100 uVpp | 58.3 uVpp | 95.4 uVpp, ss_rlow | met |
| clock ripple, the transistors' OUT minus source over two frames after READY, unfiltered, with the switch feedthrough at every phase edge, 4 samples at tt, ss, ff (project row, report only) | the ripple row's 100 uVpp | | 244 uVpp, ff sample 1 (least 136 uVpp, ss) | misses 100 uVpp in all 12 runs |
| failed checks of the sequencer's cocotb bench around the model | 0 | 0 | | met |
| unknown outputs in the Icarus reset test | 0 | 0 | | met |
| routed sequencer, worst slack at the slow corner, 5 percent derate | at least 0 ns | | 0.641 ns | met |
| routed sequencer, worst slack at the fast corner, 5 percent derate | at least 0 ns | | 0.154 ns | met |
| routed sequencer, routing DRC violations | 0 | | 0 | met |
| input noise at 100 Hz, phase 1 (stretch, .noise estimate) | at most 60 nV/rtHz | 46.4 nV/rtHz | 54.3 nV/rtHz, ff_rhigh | met |
| input noise at 100 Hz, phase 2 (stretch, .noise estimate) | at most 60 nV/rtHz | 32.4 nV/rtHz | 39.6 nV/rtHz, ff_rhigh | met |
| input noise, phase 2 with auto-zero folding, from the model (stretch) | at most 60 nV/rtHz | 173 nV/rtHz | 211 nV/rtHz, ff | missed |
| current into INP over two frames after READY, mean and peak (report only) | | -0.002 nA, -0.37 uA | 0.027 nA, ff_rhigh; -0.67 uA, ff_rhigh | reported |

The tt column is filled where the run printed it. The held noise rows are .noise estimates with
the switches held, so they omit auto-zero folding; in phase 2 the held estimate is the null
amplifier's own noise, which the resizing of doc/notes/noise-phase2.md brought from 372 to 410
down to 28 to 40 nV/rtHz. The folded figure is the model's, fed with the null amplifier's .noise
spectrum.

### The model beside the transistors

The model bench (scripts/model.py) takes every parameter of the real-number model
(rtl/narcaz_model.sv) from block runs at the same corner and mismatch sample, checks that the
threshold of every MOS of the IP is drawn alike in its block runs and in its own offset run, and
runs both. Settled offset in uV, from the sign-off run at 34df611, before the null amplifier's
resizing (the fresh-clone run at 83dac30 gives model_offset and model_transistor_offset over the
same 12 runs in spec/values.csv, within 0.27 uV of each other):

| Sample | tt model | tt transistors | ss model | ss transistors | ff model | ff transistors |
|---|---|---|---|---|---|---|
| 1 | 1.12 | 0.81 | 0.79 | 0.82 | 1.34 | 0.87 |
| 2 | -0.72 | -1.08 | -1.10 | -1.12 | -0.55 | -1.08 |
| 3 | 0.47 | 0.21 | 0.18 | 0.24 | 0.73 | 0.31 |
| 4 | -1.10 | -1.27 | -0.95 | -0.79 | -1.03 | -1.38 |

Offset drift from the model bench at -40, 27 and 125 C at tt is at most 1.75 nV/C in magnitude in the model and
2.29 nV/C in the transistors (`make drift`, doc/notes/drift.md).

Outside CI, on the core before the resizing, `make crossings` ran each block's shortest bench at five more crossings of the ranges
and at ff_rhigh with a 1.62 V supply, and every binding figure held (doc/notes/crossings.md; the
least A_null is 81.4 dB at ff, 1.62 V, 125 C, and the least unity-gain frequency 2.70 MHz at
ff_rhigh, 1.62 V). `make montecarlo` ran 300 mismatch samples of the offset at 1.62 V (200 at tt,
50 at ss and at ff): the worst is 5.8 uV and sigma at most 2.0 uV (doc/notes/montecarlo.md).
Neither was rerun on the resized and redrawn core; its noise, loop and headroom benches at the
crossings ran on its schematic (doc/notes/noise-phase2.md).

The spec check of the fresh-clone run at 83dac30 took 2441 s (41 minutes) on 8 cores, over the
30 minutes planned for CI, mostly in 105 offset runs and 22 model bench runs.

The full characteristics, with plots, are in doc/datasheet.md.

![tracking at tt](doc/track_tt.png)

## The drawn null core

null_core is drawn by layout/null_core.py (gdstk): both input pairs in common centroid with
dummies and guard rings, the fold sources and their reference in one common-centroid row beside
the main pair, the cascodes, mirror and switch row, and the four MIM capacitors each beside its
twin. NO and the two twin nodes are drawn from one template and carry 21.8, 22.2 and 22.2 fF of
wiring. The link from VCN to the aux gate NAUX is drawn in the cell as the mirror of the VCNR
riser, and the naux pin sits beside the vcn pin, so VCN with its link carries 270.13 fF against
270.14 fF on VCNR. The script takes every position from the schematic's sizes, so a resize redraws
the cell. `signoff run signoff/null_core.toml` ends in SIGNOFF PASS: no error in Magic's full
rules or the kit's KLayout deck, an LVS match, and A_null of the core alone at least 87.5 dB (the
fresh-clone run at 83dac30, as the wiring figures). The cell is 189.4 by 287.5 um, about 9 percent
over the 200 by 250 um of the plan, most of it taken
by the 16.2 pF storage pair. Antenna rules are not checked by either deck and were not run
(doc/notes/null-core-layout.md).

![null_core layout](doc/null_core_layout.png)

## Set-up

Two commands, on a machine with the tools below:

```
make track    # main job: the whole circuit tracking a 0.2 Vpp 1 kHz sine at tt, plot in doc/track_tt.png
make check    # tests: pytest, then every configuration in signoff/, the whole circuit (signoff/narcaz.toml) last
```

Longer records, run by hand: `make crossings` (about 11 minutes on 8 cores), `make montecarlo`
(about 26 minutes) and `make drift` (about 4 minutes). `make logic` and `make flow` run the
sequencer's benches and its OpenROAD flow alone.

`make datasheet` redraws the plots and the electrical table of doc/datasheet.md from the folders of
the last `signoff run signoff/narcaz.toml` (RUN=build/signoff/narcaz), and starts no run itself.

`make check` ends with the sign-off verdict. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is listed in signoff/pending, which CI prints.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command, installed on the machine (`signoff help`); it runs the benches at the corners and judges every figure against signoff/narcaz.limits.toml |
| ngspice 45 with XSPICE d_cosim | all benches |
| Icarus Verilog 13 | the sequencer, co-simulated in the whole-circuit benches; the real-number model; the reset test |
| cocotb (PyPI, pinned in requirements.txt) | the sequencer's bench around the model, on Icarus |
| OpenROAD, Yosys and the flow scripts in $FLOW_HOME | the sequencer through the stock sky130hd flow (flow/run.sh) |
| sky130A under $PDK_ROOT | device models, sky130_fd_sc_hd cells |
| Magic, Netgen and KLayout | DRC, extraction and LVS of the drawn null_core, run by signoff; KLayout's Python module ($PYTHON_EXE) renders doc/null_core_layout.png |
| Python 3 with numpy, scipy, pytest, matplotlib, gdstk, cocotb | gm/ID tables, measurements, the model and logic benches, tests, plots and the layout script (requirements.txt) |

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | bias, main_amp, null_core, and the analog top level narcaz_analog |
| layout/ | the gdstk script of the null_core layout (`make layout` writes build/gds/null_core.gds) |
| rtl/ | the sequencer, the wrapper that d_cosim loads, and the real-number model (narcaz_model.sv) |
| flow/ | the OpenROAD flow script of the sequencer with its config.mk and SDC |
| benches/ | one ngspice deck a bench, narcaz.inc, which joins the analog top level to the sequencer, held.inc, the analog top level with its phase pins held, benches.toml, the bench list that the configurations share, and spice.toml, the ngspice settings of every simulation |
| scripts/ | gm/ID tables (`make gmid`), the netlist reader, measurements that the benches' post steps call, the headroom, model, fold, logic and flow commands, drift and Monte Carlo summaries, plots |
| signoff/ | the locked limits, the configurations of the whole circuit (narcaz) and of the drawn null_core, and the pending list |
| sweeps/ | the configuration of the crossings that run outside CI |
| tests/ | pytest tests, their input cases, the planted faults, and the sequencer's reset test and cocotb bench (tests/logic/) |
| doc/ | the datasheet, the design review table, the design notes and the plots |
