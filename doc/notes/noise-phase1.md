# Phase-1 input noise

In phase 1 the held .noise estimate (noise.phase1_nv, row noise_phase1, at most 60 nV/rtHz at
100 Hz) is the main amplifier's first stage. The flicker noise of the main pair (xm1, xm2) adds
directly at the input, and that of the PMOS mirror (xm7, xm8) adds after scaling by
gm_mirror/gm_pair. Both were resized in main_amp, which is not drawn. The bias, null_core and the
benches are unchanged.

| Device | Before (commit ee814d5) | After (commit 5fea107) |
|---|---|---|
| xm1, xm2 | nfet_01v8_lvt W = 200, L = 4, nf = 10, gm/ID 23 | W = 700, L = 1, nf = 35, gm/ID 27 |
| xm7, xm8 | pfet_01v8_lvt W = 80, L = 4, nf = 4, gm/ID 11 | W = 100, L = 5, nf = 5, gm/ID 10.5 |

## Sizing

The pair's size is read from the gm/ID tables (`make gmid`, then
`python3 scripts/gmid.py lookup nfet_01v8_lvt L GMID`). At 8.8 uA a device at L = 1 and gm/ID 27
(W = 700) gives 27 nV/rtHz at 100 Hz with an ft of 15 MHz. The old device at L = 4 and gm/ID 23
gives 33 nV/rtHz with an ft of 9 MHz, and an L = 2 device of the same noise as the new one
(W = 513, gm/ID 26) has an ft of 8.8 MHz. The short channel deep in weak inversion therefore lowers
the flicker noise and the gate charge for each unit of gm at the same time. The ft matters because
the pair's gate capacitance costs phase margin at a 4 MHz unity-gain frequency, as the screen below
shows for the larger L = 2 and L = 4 pairs.

The mirror's flicker noise at the input falls as 1/L at a fixed current and gm/ID, and its ft
falls as 1/L² (pfet_01v8_lvt tables, extended to L = 5 and 6 um for this). L = 5 cuts its noise
power at the input to about 0.6 of the old, for an ft of 9 MHz against 13 MHz. The mirror's W/L
must stay at 20, a twelfth of xm9's, so that n1 sits at the mirror gate voltage. A mirror in
stronger inversion (W = 16, L = 6) leaves n1 0.4 V above nd at ff (operating point of the noise
deck) and unbalances the pair, which then passes the tail and bias noise to the output
(102 nV/rtHz at ff in the screen).

## Figures

Noise at 100 Hz in phase 1 from `signoff sim -j 2 signoff/narcaz.toml noise --corner
tt,ss,ff,ss_rlow,ff_rhigh` on commit 5fea107, and from `signoff sim signoff/narcaz.toml noise
--corner C` at each corner on commit ee814d5. The crossings are from
`signoff sim -j 2 sweeps/crossings.toml noise` on commit 5fea107 and from doc/notes/crossings.md
(commit 916dd3d) before. All are .noise estimates with the switches held, on the schematic of
main_amp and bias and the extracted null_core, and they omit auto-zero folding.

| Corner | Before (nV/rtHz) | After (nV/rtHz) |
|---|---|---|
| tt | 61.4 | 46.4 |
| ss | 60.0 | 43.1 |
| ff | 66.1 | 52.5 |
| ss_rlow | 58.7 | 42.1 |
| ff_rhigh | 67.1 | 54.3 |
| ss_hot | 69.8 | 56.4 |
| ss_hot_rlow | 68.7 | 54.6 |
| ff_cold | 56.1 | 39.4 |
| ff_low_hot | 66.3 | 53.7 |
| ss_high_cold | 59.6 | 41.7 |

The contributions at ff_rhigh come from ngspice's per-device output of the deck that `signoff sim`
wrote (build/signoff/narcaz.sim.noise/spec/noise/ff_rhigh/run.sp, with one summary point a decade
added to its noise command). The pair's flicker stays at 52 percent of a smaller total and the
mirror's falls from 32 to 25 percent. The pair's thermal noise (11 percent) and the tail's flicker
(2 percent) come next.

| Source at ff_rhigh, input-referred | Before (nV/rtHz) | After (nV/rtHz) |
|---|---|---|
| xm1, xm2 flicker, each | 34.2 | 27.8 |
| xm7, xm8 flicker, each | 26.9, 26.5 | 19.3, 18.8 |
| xm1, xm2 thermal, each | 13.8 | 12.9 |
| total | 67.1 | 54.3 |

## Attempts

### Sizing screen

Before the attempt, pair and mirror sizes were screened on noise and on the phase-2 loop alone,
first with ngspice on copies of the noise and loop2 decks that `signoff sim` wrote. Each row below
was then rerun with `signoff sim -j 2 signoff/narcaz.toml noise loop2 --corner
tt,ss,ff,ss_rlow,ff_rhigh`, with spice/main_amp.spice replaced by the candidate (commit ee814d5
otherwise), and gives the worst over the five corners. Tail, aux pair and output stage are as
before except where noted.

| Pair W/L (um) | Mirror W/L (um) | Noise (nV/rtHz) | Phase-2 margin (deg) | UGF at ss, 125 C (MHz) | Doublet (kHz) |
|---|---|---|---|---|---|
| 200/4 (before) | 80/4 | 67.1 | 64.6 | 3.14 | 160.6 |
| 800/2 | 80/4 | 50.7 | 52.5 | 3.59 | 134.3 |
| 400/4 | 80/4 | 54.7 | 51.6 | 3.39 | 146.8 |
| 700/1 | 80/4 | 58.0 | 64.8 | 3.59 | 128.3 |
| 1000/1 | 80/4 | 53.2 | 60.3 | 3.60 | 125.6 |
| 1000/1, tail W = 12 | 80/4 | 58.1 | 64.5 | 2.46 | 167.6 |
| 700/1 | 16/6 | 102.0 | 67.8 | 3.36 | 122.9 |
| 700/1 | 120/6 | 52.1 | 61.7 | 2.91 | 130.4 |
| 700/1 | 100/5 (attempt 1) | 54.3 | 62.8 | 3.23 | 129.2 |

The L = 2 and L = 4 pairs meet the noise but miss the 55 deg margin at ff and ss_rlow. At L = 1 the
same noise costs far less margin, as the pair's ft predicts. A smaller tail buys back the doublet
and the margin, but it raises the mirror's and the pair's thermal noise at the input and takes the
unity-gain frequency at ss and 125 C down to 2.46 MHz. The L = 6 mirror gives the least noise but
takes 0.3 MHz of that unity-gain frequency.

### Attempt 1 (commit 5fea107): met

Pair at W = 700, L = 1 and mirror at W = 100, L = 5, as in the first table. The noise row is met
at every CI corner, with 5.7 nV/rtHz to spare at ff_rhigh, and at every crossing. Every binding
row that was run still holds.

| Row | Limit | Before | After | Command (commit 5fea107) |
|---|---|---|---|---|
| pm_phase1 | at least 55 deg | 63.6, ff | 62.2, ff | `signoff sim -j 2 signoff/narcaz.toml loop1 --corner tt,ss,ff,ss_rlow,ff_rhigh` |
| pm_null_phase1 | at least 55 deg | 83.4, ff | 83.4, ff | same |
| a_null | at least 80 dB | 90.6, ff | 90.6, ff | same |
| a_null_mismatch, 10 samples a corner | at least 80 dB | 87.8, ss_rlow sample 10 | 87.8, ss_rlow sample 10 | same |
| pm_phase2 | at least 55 deg | 64.6, ff | 62.8, ff | `signoff sim -j 2 signoff/narcaz.toml loop2 --corner tt,ss,ff,ss_rlow,ff_rhigh` |
| ugf_phase2, ss at 125 C | at least 2 MHz | 3.14 | 3.23 | same |
| ugf_crossings | at least 2 MHz | 2.87, ff_rhigh | 2.95, ff_rhigh | same |
| doublet_min | at least 100 kHz | 160.6, ff_rhigh | 129.2, ss | same |
| active_current | at most 220 uA | 187.1 | 187.2 | `signoff sim -j 2 signoff/narcaz.toml supply --corner tt` |
| headroom_phase1, headroom_phase2 | at least 50 mV | 68.6, ss_rlow | 68.7, ss_rlow | `signoff sim -j 2 signoff/narcaz.toml headroom --corner ss_rlow,ff_rhigh` |
| offset, 2 samples at 1.62 and 1.98 V | within 60 uV | | -2.44, ff 1.62 V sample 2 | `signoff sim -j 2 signoff/narcaz.toml offset --corner ss,ff --samples 2` |
| step_null | within 60 uV | | -1.39, ss | same |
| step_main | within 60 uV | | 9.72, ff | same |
| track_corners | at most 1 mV | 0.103, ff_rhigh | 0.097, ff_rhigh | `signoff sim -j 2 signoff/narcaz.toml track --corner ff_rhigh` |
| wake, 8 samples | at most 100 us | 59.0 | 59.0 | `signoff sim -j 2 signoff/narcaz.toml wake --corner ss` |

The loop, noise and phase-margin figures before are from the same commands on commit ee814d5
(loop1 with `--samples 0`). The current, headroom, tracking, wake and A_null mismatch figures
before are those of the README (commit d53625d) and doc/notes/headroom.md (commit 94f4be0), whose
circuit is the same.

The change costs the following.

- The pair's gm rises by about 20 percent (gm/ID 23 to 28 at 8.9 uA at tt, operating point of the
  noise deck), while the aux pair is unchanged. The doublet falls by 12 to 22 percent and its least
  value moves to ss (129 kHz, from 165 kHz there), and the unity-gain frequency at tt rises from
  3.89 to 4.25 MHz.
- The least phase margin falls by 1.4 to 1.8 deg at ff in both phases.
- The main loop's DC gain in phase 1 (loop1 dc_gain_db) falls from 75.0 to 70.6 dB at tt, because
  the L = 1 pair has a lower output resistance.
- The pair's VGS falls, so at ss_rlow the tail xm3 gains headroom (79 to 122 mV) and the pair loses
  some (416 to 381 mV). The least margin stays on null_core's input tail.
- Gate area grows from 2240 to 2400 um2 for the four devices, of which the mirror's grows from 640
  to 1000 um2 and the pair's falls from 1600 to 1400 um2.

At the crossings, `signoff sim -j 2 sweeps/crossings.toml loop2` and `loop1` and
`signoff sim -j 2 signoff/narcaz.toml loop2 --corner ff_rhigh --at vdd=1.62` on commit 5fea107 give
at least 61.6 deg of phase margin (phase 1, ff_low_hot), at least 2.70 MHz of unity-gain frequency
(ff_rhigh at 1.62 V), a doublet of at least 132.8 kHz (ss_high_cold) and A_null of at least
81.4 dB (ff_low_hot).

The planted fault nulling_resistor_length still applies to the new file (one line lower) and still
fails pm_phase2. Patched in the worktree and run with `signoff sim -j 2 signoff/narcaz.toml loop2
--corner tt,ss,ff,ss_rlow,ff_rhigh`, it gives 41.9 deg at ff.

Not run on this change: the whole `signoff run`, the Monte Carlo, the pd and bias benches, the
offset with 10 samples or at tt, ss_rlow and ff_rhigh, tracking at corners other than ff_rhigh,
and the offset, wake, track and headroom benches at the crossings.
