# Offset drift over temperature

`make drift` runs the model bench at tt with the temperature moved to -40, 27 and 125 C
(`signoff sim signoff/narcaz.toml model --corner tt --at temp=T`), each time on the nominal run and
the four mismatch samples of the model agreement row, and scripts/drift.py takes the drift from the
coldest to the hottest run. The block runs are made again at each temperature, so the model's
parameters follow the temperature as the transistors do.

Run on commit 6e3efa9 (build/drift/summary.md):

| Run | Model at -40 C (uV) | Model at 27 C (uV) | Model at 125 C (uV) | Transistors at -40 C (uV) | Transistors at 27 C (uV) | Transistors at 125 C (uV) | Model drift (nV/C) | Transistor drift (nV/C) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.610 | 0.701 | 0.573 | 0.408 | 0.462 | 0.304 | -0.23 | -0.63 |
| tt_sample_1 | 1.170 | 1.226 | 1.053 | 0.902 | 0.920 | 0.728 | -0.71 | -1.06 |
| tt_sample_2 | -0.883 | -0.834 | -1.244 | -1.240 | -1.208 | -1.711 | -2.19 | -2.85 |
| tt_sample_3 | 0.469 | 0.566 | 0.497 | 0.251 | 0.317 | 0.234 | 0.17 | -0.11 |
| tt_sample_4 | -1.352 | -1.178 | -1.158 | -1.474 | -1.331 | -1.316 | 1.17 | 0.96 |

The largest drift is -2.19 nV/C in the model and -2.85 nV/C in the transistors, on sample 2. The
settled offset moves by at most 0.5 uV over the range, because both storage pairs are sampled anew
every frame and the hotter leakage stays in common mode on each twin pair. The specification sets
no limit on drift, so this is a record, not a row.
