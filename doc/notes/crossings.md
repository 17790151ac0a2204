# Crossings of the ranges

CI runs every row at tt, ss, ff and at two crossing corners of its own, ss_rlow (ss, 1.62 V,
-40 C, low R and C) and ff_rhigh (ff, 1.98 V, 125 C, high R and C). The other crossings that the
ranges allow are run once outside CI with each block's shortest bench, nominal sample, null_core
extracted:

    make crossings

It runs sweeps/crossings.toml, which shares the bench list of signoff/narcaz.toml
(benches/benches.toml) and holds the five corners below, and then loop2 and headroom at ff_rhigh
with the supply at 1.62 V, the corner of least core current. The logs and values.csv files are
left in build/crossings/. The figures below are from that run on commit 76218b3, after the main
amplifier's pair and mirror were resized for phase-1 noise.

| Corner | Process | Supply (V) | Temperature (C) | R and C |
|---|---|---|---|---|
| ss_hot | ss | 1.62 | 125 | high |
| ss_hot_rlow | ss | 1.62 | 125 | low |
| ff_cold | ff | 1.98 | -40 | low |
| ff_low_hot | ff | 1.62 | 125 | low |
| ss_high_cold | ss | 1.98 | -40 | high |
| ff_rhigh at 1.62 V | ff | 1.62 | 125 | high |

## Figures

| Figure | Limit | ss_hot | ss_hot_rlow | ff_cold | ff_low_hot | ss_high_cold | ff_rhigh, 1.62 V |
|---|---|---|---|---|---|---|---|
| loop2 ugf (MHz) | at least 2 | 3.23 | 4.60 | 5.69 | 3.90 | 5.39 | 2.70 |
| loop2 phase margin (deg) | at least 55 | 77.7 | 63.3 | 63.9 | 62.1 | 79.4 | 75.9 |
| loop2 doublet (kHz) | at least 100 | 137 | 211 | 219 | 218 | 133 | 140 |
| loop1 phase margin (deg) | at least 55 | 77.6 | 62.7 | 63.5 | 61.6 | 79.0 | |
| null self-loop phase margin (deg) | at least 55 | 85.7 | 84.6 | 84.7 | 83.7 | 86.5 | |
| A_null (dB) | at least 80 | 85.8 | 83.1 | 93.2 | 81.4 | 92.7 | |
| headroom (mV) | at least 50 | 104.6 | 75.8 | 163.5 | 105.0 | 156.2 | 93.2 |
| bias start-up (us) | at most 10 | 1.20 | 1.05 | 0.87 | 1.02 | 1.03 | |
| offset (uV) | within 60 | 0.25 | 0.31 | 0.26 | 0.70 | 0.33 | |
| step of vcn - vcnr (uV) | within 60 | -1.03 | -1.77 | 1.97 | -1.93 | -0.56 | |
| step of vcm - vcmr (uV) | within 60 | 3.66 | 3.78 | 9.03 | 5.23 | 5.10 | |
| wake to READY (us) | at most 100 | 59.0 | 59.0 | 59.0 | 59.0 | 59.0 | |
| tracking error (mV) | at most 1 | 0.079 | 0.065 | 0.080 | 0.076 | 0.079 | |
| noise, phase 1 (nV/rtHz, stretch) | at most 60 | 56.4 | 54.6 | 39.4 | 53.7 | 41.7 | |
| noise, phase 2 (nV/rtHz, stretch) | at most 60 | 432 | 434 | 341 | 422 | 357 | |

Every block works at every crossing and every binding figure is met. The thinnest margins are
A_null at ff_low_hot (81.4 dB against 80), where the hot low-supply corner leaves the fold node
and the PMOS cascode the least output resistance, and the unity-gain frequency at ff_rhigh with a
1.62 V supply (2.70 MHz against 2, and against the 2.4 MHz designed), where the core current is
least. The phase-1 noise stretch row is met at every crossing since the resizing, and the phase-2
held estimate is missed at every one (review R14).

## Earlier runs

Before the fixes of doc/notes/bias-constant-gm.md, the same corners on the schematic gave A_null of
76 to 79 dB at ff_low_hot, the null aux tail 49.6 mV above saturation at ss_hot, and, once the
headroom bench ran over the input range, the null input tail 46 mV into triode at ss_hot_rlow with
the input at 0.71 V. Those cases led to the stacked fold sources, the L = 2 um mirror cascodes,
VREF at 0.57 AVDD and the vbnt line.
