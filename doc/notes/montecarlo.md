# Offset over mismatch

The offset bench (the whole circuit from reset in unity gain, the mean of OUT less the source over
the two frames after READY) was run with the drawn null_core extracted, at 1.62 V, for 200
mismatch samples at tt and 50 at ss and at ff:

    make montecarlo

The target runs `signoff sim signoff/narcaz.toml offset --corner C --samples N --at vdd=1.62`
for each corner, keeps each values.csv in build/montecarlo/, and gives the table and the histogram
(doc/offset_histogram.png) through scripts/montecarlo.py. The figures below are from that run on
commit 34df611, after the main amplifier's pair and mirror were resized, about 30 minutes on 8
cores shared with a CI run. The run on commit 916dd3d, before the resizing, gave the same worst
sample (5.8 uV) and sigma within 0.06 uV. Samples 1 to N have the signoff's fixed seeds, so
samples 1 to 10 are those of the CI rows.

| Corner | Samples | Mean (uV) | Sigma (uV) | Worst (uV) |
|---|---|---|---|---|
| tt, 1.62 V, 27 C | 200 | 0.553 | 1.184 | 3.534 |
| ss, 1.62 V, -40 C, high R and C | 50 | 0.316 | 1.037 | 2.680 |
| ff, 1.62 V, 125 C, low R and C | 50 | 0.487 | 2.009 | 5.847 |

![offset histogram](../offset_histogram.png)

The worst sample of the 300 lies at 5.8 uV, a tenth of the 60 uV limit, and the spread is widest
at ff and 125 C. The mean of about 0.5 uV at tt is of the size that the step of vcm - vcmr on the
nominal sample (about 6 uV) gives at the input through the main aux pair, whose gain is about a tenth
of the main pair's; no run here separates the two.

The mismatch run models device mismatch only (the kit's mismatch parameters), not gradients
across the die, which the common-centroid pairs and the twin capacitors are drawn to cancel.
