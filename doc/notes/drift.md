# Offset drift over temperature

`make drift` runs the model bench at tt with the temperature moved to -40, 27 and 125 C
(`signoff sim signoff/narcaz.toml model --corner tt --at temp=T`), each time on the nominal run and
the four mismatch samples of the model agreement row, and scripts/drift.py takes the drift from the
coldest to the hottest run. The block runs are made again at each temperature, so the model's
parameters follow the temperature as the transistors do.

Run on commit f30bcfa, after the main amplifier's resizing (build/drift/summary.md):

| Run | Model at -40 C (uV) | Model at 27 C (uV) | Model at 125 C (uV) | Transistors at -40 C (uV) | Transistors at 27 C (uV) | Transistors at 125 C (uV) | Model drift (nV/C) | Transistor drift (nV/C) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.559 | 0.686 | 0.633 | 0.349 | 0.445 | 0.365 | 0.45 | 0.10 |
| tt_sample_1 | 0.968 | 1.120 | 1.076 | 0.698 | 0.814 | 0.759 | 0.65 | 0.37 |
| tt_sample_2 | -0.783 | -0.723 | -1.072 | -1.123 | -1.076 | -1.502 | -1.75 | -2.29 |
| tt_sample_3 | 0.325 | 0.470 | 0.474 | 0.089 | 0.209 | 0.205 | 0.90 | 0.70 |
| tt_sample_4 | -1.261 | -1.099 | -1.060 | -1.407 | -1.268 | -1.224 | 1.22 | 1.11 |

The largest drift is -1.75 nV/C in the model and -2.29 nV/C in the transistors, on sample 2. The
settled offset moves by at most 0.4 uV over the range, because both storage pairs are sampled anew
every frame and the hotter leakage stays in common mode on each twin pair. The specification sets
no limit on drift, so this is a record, not a row.
