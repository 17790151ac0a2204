# Offset over mismatch

The offset bench (the whole circuit from reset in unity gain, the mean of OUT less the source over
the two frames after READY) was run with the drawn null_core extracted, at 1.62 V, for 200
mismatch samples at tt and 50 at ss and at ff:

    make montecarlo

The target runs `signoff sim signoff/narcaz.toml offset --corner C --samples N --at vdd=1.62`
for each corner, keeps each values.csv in build/montecarlo/, and gives the table and the histogram
(doc/offset_histogram.png) through scripts/montecarlo.py. The figures below are from that run on
commit 916dd3d, about 26 minutes on 8 cores. Samples 1 to N have the signoff's fixed seeds, so
samples 1 to 10 are those of the CI rows.

| Corner | Samples | Mean (uV) | Sigma (uV) | Worst (uV) |
|---|---|---|---|---|
| tt, 1.62 V, 27 C | 200 | 0.553 | 1.224 | 3.507 |
| ss, 1.62 V, -40 C, high R and C | 50 | 0.339 | 1.072 | 2.819 |
| ff, 1.62 V, 125 C, low R and C | 50 | 0.240 | 2.067 | 5.793 |

![offset histogram](../offset_histogram.png)

The worst sample of the 300 lies at 5.8 uV, a tenth of the 60 uV limit, and the spread is widest
at ff and 125 C. The mean of about 0.5 uV at tt is of the size that the step of vcm - vcmr on the
nominal sample (6.1 uV) gives at the input through the main aux pair, whose gain is about a tenth
of the main pair's; no run here separates the two.

The mismatch run models device mismatch only (the kit's mismatch parameters), not gradients
across the die, which the common-centroid pairs and the twin capacitors are drawn to cancel.
