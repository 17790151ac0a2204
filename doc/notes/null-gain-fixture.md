# Null-amplifier gain fixtures and refused operating points

A_null, the gain of the null amplifier from NP to NO with its aux pair and switches attached, is
taken by two fixtures. Both hold phase 2 (PH2 and CLEAR high, PH1 and HOLD low) and hold the
output at its level by a slow servo onto the amplifier's own aux input, a 1e12 H inductor from
VCM to NAUX and 1e3 F from NAUX to ground. At DC the servo closes the loop through the aux pair,
so VCM settles near VREF. At the 0.01 Hz point of the AC sweep NAUX is held, and the gain from NP
to VCM is the open-loop gain.

| Bench | Figure | null_core bias | VREF |
|---|---|---|---|
| loop1 | a_null_db | a second bias instance at the same corner | from that bias instance |
| null_gain | a_null_db | ideal currents into diode-connected kit units | 86 and 114 kOhm divider (0.57 AVDD, 49 kOhm) |

The fixture units of null_gain repeat those of the bias block, at its tt currents:

| Net | Unit | Current |
|---|---|---|
| vbnt | four nfet_01v8 W = 2, L = 2 um diodes in parallel | 2 uA in |
| vbp | pfet_01v8 W = 4, L = 2 um diode | 2 uA out |
| vbnc | nfet_01v8 W = 1, L = 1 um diode on res_high_po_0p35 L = 320 | 1 uA in |
| vbpc | pfet_01v8_lvt W = 32, L = 8 um diode under res_high_po_0p35 L = 135 | 2 uA out |

## Refusal of a fallen-back operating point

When the direct step, gmin stepping and source stepping all fail, ngspice by default takes the
operating point from a 10 us transient and says so only in a note ("Transient op started"). No DC
solution of the fixtures is reached that way, because the servo's time constants are far longer
than 10 us, so an A_null taken from such a point is set by the solver's path. Two measures
make such a run fail instead:

- benches/spice.toml, which both configurations include, puts `optran 1 1 1 0 10u 0` in the
  start-up lines of every simulation. It keeps the direct, gmin and source steps and sets a zero
  optran step, which turns the fallback off. A failed operating point then aborts the analysis
  with an ngspice error, which voids the run of any bench, transient ones included. The
  headroom command and the tests write the same lines into a .spiceinit beside their decks.
- The post step of loop1, loop2, headroom and noise starts with
  `python3 scripts/measure.py log $SIGNOFF_DIR/run.log [NAME ...]`. It exits with 1 and prints
  nothing if the log holds any of the markers below, or a line that starts with "Error", or if
  no analysis ran, or if fewer analyses finished ("No. of Data Rows") than started ("Doing
  analysis at TEMP"). Otherwise it prints each named figure, which the deck logged as
  `figure NAME VALUE`, as `NAME = VALUE`.

| Marker in the log | Meaning |
|---|---|
| Transient op started | the transient fallback was taken |
| operating point could not be simulated | the operating point failed |
| operating point failed | the operating point failed |
| simulation(s) aborted | an analysis was aborted |
| iteration limit reached | an analysis ran out of iterations |
| timestep too small | a transient stopped on its time step |

The loop1 and noise decks and the headroom command print no `name = number` line themselves, so
a refused run leaves their rows without a figure. This matters because a failed analysis leaves an earlier plot
current, from which the deck's next lines can read a stale value that looks valid. The loop2
figures already come from its post step. The null_gain deck runs one analysis and prints
`a_null_db` itself, which a failed operating point leaves without a number, and its bench entry
carries the log check as a post step.

tests/cases/op_refused.sp holds a node between two capacitors with no DC path, whose operating
point none of the three steps can find. The test runs it and the log check and expects exit 1
with no figure. tests/cases/op_found.sp is the same circuit with 1 GOhm from that node to ground
and must print a gain of 0.5.

## Figures

With the drawn null_core extracted (commit 916dd3d), from `signoff sim signoff/narcaz.toml loop1
--corner C --samples 0` and, for null_gain, `signoff run signoff/null_core.toml`:

| Corner | loop1 a_null_db | null_gain a_null_db |
|---|---|---|
| tt | 91.79 | 91.78 |
| ss | 90.89 | 91.63 |
| ff | 90.64 | 90.67 |
| ss_rlow | 90.75 | |
| ff_rhigh | 91.65 | |

Before the null amplifier was resized (doc/notes/bias-constant-gm.md), the same loop1 runs on the
schematic gave 86.4 to 88.1 dB at the five corners and 85.2 to 88.0 dB over 10 samples at
ss_rlow, and every operating point was found by dynamic gmin stepping with no marker in any log.

## Convergence margin

Every analysis of every bench above fails the direct step and needs gmin stepping. To see
whether each of the two routes would hold alone, copies of loop1 whose optran line keeps only
gmin stepping (`optran 1 1 0 0 10u 0`) or only source stepping (`optran 1 0 1 0 10u 0`) were run
at the five corners, at -40 and 125 C and at 1.62 and 1.98 V on each corner, and for 10 samples
at ss_rlow with seeds 1 and 2, on the null amplifier as it stood before its resizing. Both routes
found every operating point, and the two agree on A_null within 0.005 dB. The fixture itself was
left as it was.

The same runs showed A_null below 80 dB away from the corners of the sign-off rows, which led to
the resizing; doc/notes/crossings.md has the figures after it (at least 81.4 dB):

| Condition | A_null (dB) |
|---|---|
| ss_rlow at 125 C | 78.4 |
| ff at 1.62 V | 77.9 |
| ss at 125 C | 81.9 |
| ff_rhigh at 1.62 V | 81.3 |

## Failures met

- With the transient fallback left on, op_refused.sp run through a bench entry printed a gain
  of 0.5 with no warning in the sign-off output. Turning the fallback off made ngspice report
  the failed operating point, and the log check refuses the run either way.
- A copy of loop1 forced onto the transient operating point (`optran 0 0 0 100n 10u 0`) at
  ss_rlow logged an A_null of -96.2 dB. Its post step exited with 1, so the bench gave no
  figure.
- A run deck that signoff wrote, rerun by hand with plain ngspice, gave 87.48 dB at ss_rlow
  instead of 86.77 dB, because no compatibility mode was selected. The kit's models need
  `set ngbehavior=hsa` in a .spiceinit next to the deck to reproduce a run.
- The first null_gain included spice/null_core.spice. signoff dropped null_core but kept the
  helper subcircuits, and ngspice warned four times of a redefinition. The deck now leaves the
  cell to signoff.

## Not covered

The transient benches (offset, track, wake, supply, pd) and the bias bench still run with the
default fallback, and their post steps do not check the log.
