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
the three blocks are. The worst case is from the whole sign-off run of `.ci/run` on a fresh clone
at commit d53625d (`signoff run signoff/narcaz.toml`, SIGNOFF OPEN, spec/table.md under
build/signoff/narcaz/), over five corners:

| Corner | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss | ss | 1.62 V | -40 C | high |
| ff | ff | 1.98 V | 125 C | low |
| ss_rlow | ss | 1.62 V | -40 C | low |
| ff_rhigh | ff | 1.98 V | 125 C | high |

| Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| offset, 10 samples at 1.62 and 1.98 V, tt, ss, ff | within 60 uV | | -2.94 uV, ff 1.62 V sample 2 | met |
| offset, 10 samples, ss_rlow and ff_rhigh (project row) | within 60 uV | | 1.39 uV, ff_rhigh sample 9 | met |
| unity-gain frequency, phase 2 | at least 2 MHz at ss, 125 C | | 3.14 MHz, ss 125 C | met |
| unity-gain frequency, phase 2, ss and ff_rhigh (project row) | at least 2 MHz | | 2.87 MHz, ff_rhigh | met |
| phase margin, phase 1 | at least 55 deg | | 63.6 deg, ff | met |
| phase margin, null self-loop in phase 1 | at least 55 deg | | 83.4 deg, ff | met |
| phase margin, phase 2 | at least 55 deg | | 64.6 deg, ff | met |
| doublet fz, phase 2 (project row) | at least 100 kHz | 204 kHz | 161 kHz, ff_rhigh | met |
| A_null, NP to NO (project row) | at least 80 dB | 91.8 dB | 90.6 dB, ff | met |
| A_null, 10 samples at ss_rlow (project row) | at least 80 dB | | 87.8 dB, sample 10 | met |
| headroom above saturation, both phases, over the input range (project rows) | at least 50 mV | 168 mV | 68.6 mV, ss_rlow | met |
| step of vcn - vcnr as PH1 falls (project row) | within 60 uV | | -1.83 uV, ss_rlow | met |
| step of vcm - vcmr as PH2 falls (project row) | within 60 uV | | 10.0 uV, ff | met |
| wake to READY, offset within 100 uV, 8 samples | at most 100 us at ss | | 59.0 us, ss | met |
| power-down analog current | at most 500 nA at ff | | 42.4 nA, ff | met |
| active analog current | at most 220 uA at tt | 187.1 uA | | met |
| tracking error, 0.2 Vpp 1 kHz, typical | at most 0.5 mV at tt | 0.083 mV | | met |
| tracking error, 0.2 Vpp 1 kHz, every corner | at most 1 mV | 0.083 mV | 0.103 mV, ff_rhigh | met |
| bias start-up after PD falls or a supply ramp | at most 10 us | | 1.33 us, ss | met |
| input noise at 100 Hz, phase 1 (stretch, .noise estimate) | at most 60 nV/rtHz | 61.4 nV/rtHz | 67.1 nV/rtHz, ff_rhigh | missed |
| input noise at 100 Hz, phase 2 (stretch, .noise estimate) | at most 60 nV/rtHz | 387 nV/rtHz | 410 nV/rtHz, ff | missed |
| model agreement, ripple, logic bench, reset test, flow | see signoff/pending | | | not built |

The tt column is filled where the run printed it in the table's range or where
`signoff sim signoff/narcaz.toml BENCH --corner tt` gave it on the same commit. The noise rows are
.noise estimates with the switches held, so they omit auto-zero folding. In phase 2 the held
estimate is the null amplifier's own flicker noise (review R14).

Outside CI, `make crossings` ran each block's shortest bench at five more crossings of the ranges
and at ff_rhigh with a 1.62 V supply, and every binding figure held (doc/notes/crossings.md; the
least A_null is 81.4 dB at ff, 1.62 V, 125 C, and the least unity-gain frequency 2.65 MHz at
ff_rhigh, 1.62 V). `make montecarlo` ran 300 mismatch samples of the offset at 1.62 V (200 at tt,
50 at ss and at ff): the worst is 5.8 uV and sigma at most 2.1 uV (doc/notes/montecarlo.md).

One offset run on the extracted core (110 us of the whole circuit at the tolerances of
doc/notes/offset-convergence.md) takes 21.7 s of CPU time at tt, 1.62 V. The whole sign-off run of
the fresh clone took 401 s for its spec check on 8 cores.

![tracking at tt](doc/track_tt.png)

## The drawn null core

null_core is drawn by layout/null_core.py (gdstk): both input pairs in common centroid with
dummies and guard rings, the fold sources and mirror in matched rows, the switch row, and the four
MIM capacitors each beside its twin. NO and the two twin nodes are drawn from one template and
carry 14.8, 15.1 and 15.0 fF of wiring. `signoff run signoff/null_core.toml` ends in SIGNOFF PASS:
no error in Magic's full rules or the kit's KLayout deck, an LVS match, and A_null of the core
alone at least 90.7 dB. The cell is 128.8 by 203.4 um, about 16 percent over the 150 by 150 um of
the plan. Antenna rules are not checked by either deck and were not run (doc/notes/null-core-layout.md).

![null_core layout](doc/null_core_layout.png)

## Set-up

Two commands, on a machine with the tools below:

```
make track    # main job: the whole circuit tracking a 0.2 Vpp 1 kHz sine at tt, plot in doc/track_tt.png
make check    # tests: pytest, then every configuration in signoff/, the whole circuit (signoff/narcaz.toml) last
```

Longer records, run by hand: `make crossings` (about 11 minutes on 8 cores) and `make montecarlo`
(about 26 minutes).

`make datasheet` redraws the plots and the electrical table of doc/datasheet.md from the folders of
the last `signoff run signoff/narcaz.toml` (RUN=build/signoff/narcaz), and starts no run itself.

`make check` ends with the sign-off verdict. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item is listed in signoff/pending, which CI prints.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off command, installed on the machine (`signoff help`); it runs the benches at the corners and judges every figure against signoff/narcaz.limits.toml |
| ngspice 45 with XSPICE d_cosim | all benches |
| Icarus Verilog 13 | the sequencer, co-simulated in the whole-circuit benches |
| sky130A under $PDK_ROOT | device models, sky130_fd_sc_hd cells |
| Magic, Netgen and KLayout | DRC, extraction and LVS of the drawn null_core, run by signoff; KLayout's Python module ($PYTHON_EXE) renders doc/null_core_layout.png |
| Python 3 with numpy, scipy, pytest, matplotlib, gdstk | gm/ID tables, measurements, tests, plots and the layout script (requirements.txt) |

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | bias, main_amp, null_core, and the analog top level narcaz_analog |
| layout/ | the gdstk script of the null_core layout (`make layout` writes build/gds/null_core.gds) |
| rtl/ | the sequencer and the wrapper that d_cosim loads |
| benches/ | one ngspice deck a bench, narcaz.inc, which joins the analog top level to the sequencer, held.inc, the analog top level with its phase pins held, benches.toml, the bench list that the configurations share, and spice.toml, the ngspice settings of every simulation |
| scripts/ | gm/ID tables (`make gmid`), the netlist reader, measurements that the benches' post steps call, the headroom command, plots |
| signoff/ | the locked limits, the configurations of the whole circuit (narcaz) and of the drawn null_core, and the pending list |
| sweeps/ | the configuration of the crossings that run outside CI |
| tests/ | pytest tests, their input cases, and the planted faults |
| doc/ | the datasheet, the design review table, the design notes and the plots |
