# Operating-point headroom

Every current source, cascode and input pair of bias, main_amp and null_core is judged by its
drain-source voltage less the model's saturation voltage (BSIM4 vdsat), with both phases held and
the input at the middle and at both ends of the 0.2 Vpp tracking range (AVDD/2 and AVDD/2 ± 0.1 V).
A stack of two units is judged by its drain-side unit, because the source-side unit runs in
triode by design. Diode-connected devices are listed too, and are always saturated. The project
rows headroom_phase1 and headroom_phase2 require at least 50 mV at every corner.

The bench is a command (scripts/headroom.py) because the extracted null_core renumbers its
devices. It finds each listed device of the schematic in the simulated netlist by its model, its
gate net and the nets of its channel, writes the deck from benches/held.inc, and runs it.

## Least margin at each corner and crossing

Nominal sample, null_core extracted. The five CI corners are from
`signoff sim signoff/narcaz.toml headroom` on commit 94f4be0, the crossings from `make crossings` on
commit 916dd3d (build/crossings/headroom.log), whose circuit is the same.

| Corner | Process, supply, temperature, R and C | Least margin (mV) | Device, input |
|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 168 | xnull.xfoldn1, 0.80 V |
| ss | ss, 1.62 V, -40 C, high | 87 | xnull.xtail1, 0.71 V |
| ff | ff, 1.98 V, 125 C, low | 83 | xnull.xmcp, 1.09 V |
| ss_rlow | ss, 1.62 V, -40 C, low | 69 | xnull.xtail1, 0.71 V |
| ff_rhigh | ff, 1.98 V, 125 C, high | 72 | xnull.xmcp, 1.09 V |
| ff_rhigh at 1.62 V | ff, 1.62 V, 125 C, high | 93 | xnull.xmcp, 0.91 V |
| ss_hot | ss, 1.62 V, 125 C, high | 105 | xnull.xtail1, 0.71 V |
| ss_hot_rlow | ss, 1.62 V, 125 C, low | 76 | xnull.xtail1, 0.71 V |
| ff_cold | ff, 1.98 V, -40 C, low | 163 | xnull.xfoldn1, 0.89 V |
| ff_low_hot | ff, 1.62 V, 125 C, low | 105 | xnull.xmcp, 0.91 V |
| ss_high_cold | ss, 1.98 V, -40 C, high | 156 | xnull.xfoldn1, 0.89 V |

Extraction adds capacitance only, so these agree with the schematic within 0.4 mV (68.6 against
69.0 mV at ss_rlow).

## Table at ss_rlow

Each device at its least margin over both phases and the three input levels, from
`python3 scripts/headroom_table.py build/signoff/narcaz.sim.headroom/spec/headroom/ss_rlow/run.log`
after the CI-corner run above. The instance names are the schematic's; in the extracted core each
stands for the first finger or unit that the command found by its connections, so currents are
per finger.

| Device | Phase | Input (V) | VDS (V) | VDSAT (V) | Margin (mV) | ID (uA) |
|---|---|---|---|---|---|---|
| xnull.xtail1 | 1 | 0.71 | 0.130 | 0.061 | 69 | 0.50 |
| xmain.xm3 | 1 | 0.71 | 0.187 | 0.109 | 79 | 19.10 |
| xnull.xfoldn1 | 1 | 0.71 | 0.226 | 0.107 | 119 | 1.02 |
| xnull.xfoldp1 | 1 | 0.71 | 0.226 | 0.107 | 119 | 1.02 |
| xnull.xtaila1 | 1 | 0.91 | 0.202 | 0.061 | 141 | 0.51 |
| xmain.xm6 | 1 | 0.91 | 0.290 | 0.108 | 182 | 4.82 |
| xnull.xmsp | 1 | 0.71 | 0.320 | 0.127 | 193 | 1.61 |
| xnull.xmsn | 1 | 0.71 | 0.321 | 0.127 | 193 | 1.61 |
| xbias.xm4 | 1 | 0.71 | 0.295 | 0.034 | 261 | 2.21 |
| xnull.xcasn | 2 | 0.91 | 0.423 | 0.078 | 345 | 0.36 |
| xnull.xmcp | 2 | 0.91 | 0.427 | 0.060 | 367 | 1.43 |
| xmain.xm1 | 2 | 0.91 | 0.461 | 0.044 | 416 | 9.85 |
| xbias.xm12 | 1 | 0.71 | 0.523 | 0.106 | 417 | 1.03 |
| xmain.xm2 | 2 | 0.91 | 0.466 | 0.044 | 422 | 9.85 |
| xmain.xm4 | 2 | 0.91 | 0.485 | 0.062 | 424 | 2.42 |
| xbias.xm15 | 1 | 0.71 | 0.533 | 0.104 | 429 | 2.16 |
| xmain.xm5 | 2 | 0.91 | 0.491 | 0.061 | 429 | 2.41 |
| xbias.xm3 | 1 | 0.71 | 0.492 | 0.044 | 448 | 2.21 |
| xnull.xcasp | 1 | 0.71 | 0.590 | 0.081 | 509 | 0.40 |
| xnull.xmcn | 1 | 0.91 | 0.596 | 0.059 | 537 | 1.43 |
| xmain.xm9 | 2 | 0.91 | 0.705 | 0.122 | 583 | 149.22 |
| xmain.xm11 | 1 | 0.71 | 0.710 | 0.109 | 601 | 137.94 |
| xbias.xm29a | 1 | 0.71 | 0.672 | 0.061 | 611 | 0.55 |
| xbias.xm26 | 1 | 0.71 | 0.746 | 0.104 | 641 | 2.20 |
| xmain.xm7 | 1 | 0.71 | 0.797 | 0.117 | 680 | 11.96 |
| xmain.xm8 | 1 | 0.71 | 0.800 | 0.117 | 683 | 11.96 |
| xbias.xm13 | 1 | 0.71 | 0.789 | 0.085 | 704 | 1.03 |
| xbias.xm25 | 1 | 0.71 | 0.874 | 0.146 | 728 | 2.20 |
| xbias.xm14 | 1 | 0.71 | 0.853 | 0.107 | 746 | 2.16 |
| xbias.xm28 | 1 | 0.71 | 0.948 | 0.146 | 802 | 2.20 |
| xnull.xinp | 2 | 0.91 | 1.046 | 0.070 | 976 | 1.04 |
| xnull.xinn | 2 | 0.91 | 1.047 | 0.070 | 977 | 1.04 |
| xbias.xm5 | 1 | 0.71 | 1.128 | 0.146 | 982 | 2.21 |
| xnull.xauxp | 2 | 0.91 | 1.142 | 0.148 | 994 | 0.13 |
| xnull.xauxn | 2 | 0.91 | 1.142 | 0.148 | 994 | 0.13 |
| xbias.xm6 | 1 | 0.71 | 1.284 | 0.146 | 1138 | 2.21 |

The null input tail (xnull.xtail1, one of 16 units on vbnt) is the tightest device wherever the
supply is 1.62 V, because the input pair's gate-source voltage and the tail share the input
common mode. The mirror cascode on the diode side (xnull.xmcp) is the tightest when hot at
1.98 V, where vbnc rises with the bias current.
