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
 sequencer (rtl/sequencer.sv) ── CLK, PD in; PH1 PH2 RSTN HOLD READY out
```

RESULTS_TABLE

## Set-up

Two commands, on a machine with the tools below:

```
make track    # main job: the whole circuit tracking a 0.2 Vpp 1 kHz sine at tt, plot in doc/track_tt.png
make check    # tests: pytest, then the whole sign-off run (signoff run signoff/narcaz.toml)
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
| rtl/ | the sequencer and the wrapper that d_cosim loads |
| benches/ | one ngspice deck a bench, and narcaz.inc, which joins the analog top level to the sequencer |
| scripts/ | gm/ID tables (`make gmid`), measurements that the benches' post steps call, plots |
| signoff/ | the locked limits, the configuration, and the pending list |
| doc/ | the design review table and the design notes |
