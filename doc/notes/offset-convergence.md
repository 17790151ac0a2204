# Tolerances of the transient benches

The offset, wake and track benches run with
`.options reltol=1e-4 trtol=7 abstol=1e-13 vntol=1e-7 chgtol=1e-17 method=gear` and a 20 ns
largest step (50 ns for track). ngspice's default charge tolerance would allow tens of
femtocoulombs of truncation error on each storage capacitor, which is millivolts on Cm.

The study runs the offset bench on the same mismatch samples at these tolerances and with reltol,
abstol, vntol and chgtol each ten times tighter:

    python3 scripts/convergence.py offset offset_uv --samples 3 --at vdd=1.62

| Run (tt, 1.62 V) | Chosen (uV) | Tight (uV) | Difference (uV) |
|---|---|---|---|
| sample 1 | -1.401 | -1.400 | 0.000 |
| sample 2 | 2.255 | 2.258 | 0.003 |
| sample 3 | 1.001 | 1.001 | 0.000 |

The figures agree within 0.003 uV, against the 2 uV that the plan allows, so the chosen
tolerances stand. The tight run takes 2.3 times as many time points (37445 against 16178 for
sample 1).

One offset run at the chosen tolerances takes 10.9 s of CPU time (tt, 1.62 V, sample 1, the deck
that `signoff sim signoff/narcaz.toml offset --corner tt` wrote, rerun alone under /usr/bin/time),
well within the 60 s that the plan allows for each of the 60 offset runs.

The study has been run at tt only. The slow and fast corners have not been studied.
