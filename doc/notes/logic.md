# Logic bench of the sequencer

The sequencer (rtl/sequencer.sv) is judged as RTL by one command bench, `logic`, which runs
`python3 scripts/logic.py` in the run's folder. The script builds two simulations there from
rtl/ and tests/logic/, runs them and prints one figure from each. The cocotb bench drives the
real-number model with parameters that the model bench's block runs give in the same folder. The
script exits with 1 when a build, a block run or a simulation fails or a figure is missing, so
nothing built earlier is ever reused, and a planted fault in a copy of the project is simulated
from its own sources.

| Figure | Row | Limit | Simulation |
|---|---|---|---|
| logic.reset_unknowns | logic_reset | at most 0 | Icarus testbench tests/logic/reset_bench.sv |
| logic.failures | logic_bench | at most 0 | cocotb bench tests/logic/sequencer_bench.py, sequencer beside the model |

The bench lists bias, main_amp and null_core in `cell`, so that signoff gives it the kit's header
and netlist ($SIGNOFF_HEADER and $SIGNOFF_NETLIST) that the block runs include. It carries no
`no_corners`, and since both locked rows name tt alone, signoff runs it at tt only. Icarus itself
has no process, supply or temperature, and the corner enters through the model's parameters.

## Phase decode

Each phase is decoded from the frame counter (rising edge) and the two phase-end registers
(falling edge).

| Output | High when |
|---|---|
| PH1 | active, period[1] low, ph1_late high, ph2_late low |
| PH2 | active, period[1] high, ph2_late high, ph1_late low |

period[1] keeps the phases apart in every state. The end registers are never set together in a
normal frame, but with both set (a power-up with PD low, or an upset) a decode on period[1] alone
ends one phase and starts the other on the same rising CLK edge. Icarus shows that as two edges at
one instant, and in gates the two decodes see period[1] through different paths, so the handoff
becomes an overlap of a gate delay that joins Cn to Cm through NO (review R26). Each phase therefore
also needs the other phase's end register low. Every falling edge loads the two end registers with
opposite values, so from any state the handoff waits for a falling edge, and the normal frame is
unchanged.

## The frame that is checked

CLK runs at 200 kHz (a period T of 5 us) and a frame is four periods. The times below are those
that the cocotb bench requires exactly, to the picosecond.

| Event | Time |
|---|---|
| PH1 high | half-periods 0 to 2 of the frame, rising on a rising CLK edge |
| PH2 high | half-periods 4 to 6, rising two periods after PH1 |
| both low | half-periods 3 and 7 |
| first PH1 rises and CLEAR falls | fourth rising CLK edge after PD falls |
| HOLD falls | as the first PH1 falls |
| READY rises | twelfth rising CLK edge after PD falls, as the third PH1 rises |
| PD high | PH1 and PH2 low, CLEAR and HOLD high, READY low |

READY therefore rises between 11 T and 12 T after PD falls (55 to 60 us), depending on where in
the clock period PD falls. The bench releases PD a third of a half-period after a rising edge,
which gives 59.167 us.

## Reset test

The testbench drives PD out of the unknown state to high at 1.25 us, before the first CLK edge
at 2.5 us, as the power-on reset does during a supply ramp. From the first CLK edge on, the five
outputs are sampled every 100 ns and 1 ps after every CLK edge, and each sample with an x or z
counts as one unknown. PD falls after three periods, and after six frames PD is asserted once in
each of the eight half-periods of the frame (a quarter of a half-period in, off the clock edges),
held for a little over a period and released again. The run ends with an error, and the bench
prints no figure, if the registers period, sync, frames and active and the outputs READY, CLEAR
and HOLD have not each taken every value that they can reach after PD falls.

Note that an RTL flip-flop resets only on an edge of PD or of its own clock, whereas one in
silicon resets on the level. A PD that is already high at time zero, with no edge, leaves HOLD
unknown from the first rising CLK edge to the first falling one (26 samples, with the testbench
changed by hand to declare PD high). The test therefore gives PD its edge, as the power-on reset
does, and the rule that PD is high while the supplies ramp stands unchanged.

## cocotb bench

The wrapper tests/logic/logic_top.sv places the sequencer and the real-number model
(rtl/narcaz_model.sv) side by side, and cocotb drives CLK and PD. Each check has a name and fails
once however many of its samples fail, and `failures` is the number of failed checks of all
cases. A case that raises an error or runs past 20 ms of simulated time adds one failure.

| Case | Stimulus | Checks |
|---|---|---|
| wake_from_power_down | PD high for three periods, then released for three periods and five frames | outputs at their reset levels after every CLK edge in PD, the wake sequence, the frame, the model's offset at READY |
| power_down_mid_frame | one wake, then PD asserted once in each half-period of the frame (at 0.1 to 0.8 of the half-period), held for 1.5 periods, and released for three periods and three frames | PD resets every output within 1 ns, and every check of the case above after each release |
| random_register_states | PD low throughout; 40 times a random value is deposited in every register (seed 7), at least 1 ns off the CLK edges in a random half of the period, and three frames are run | the deposits read back, and the upset checks below |
| phase_register_states | PD low throughout; the other registers as in a running frame (sync 3, active 1, frames 2, CLEAR and HOLD low, READY high), each of the 16 values of period, ph1_late and ph2_late deposited a quarter-period after a rising and after a falling CLK edge, and three frames run after each | the deposits read back, and the upset checks below |

The frame checks are: PH1 and PH2 never overlap, every gap between them is at least a
half-period and the phases alternate, PH1 and PH2 each repeat every four periods, and each phase
lasts three half-periods and sits at the edges in the table above. A phase that falls as the other
rises counts as an overlap of zero length, and leaves a gap of zero. The wake checks are those of
the table's rows on the first PH1, CLEAR, HOLD and READY, each of which changes exactly once after
PD falls.

After each deposit, recording starts 1 ps later, because the deposit itself may switch both phases
at once. The upset checks over the three frames that follow are:

- PH1 and PH2 are never both high, and neither falls as the other rises.
- Every gap between the phases is at least a half-period.
- The first frame that starts on a rising CLK edge once the synchroniser has refilled (at or after
  the second rising CLK edge after the deposit) is a normal frame: PH1 alone in half-periods 0 to
  2, PH2 alone in 4 to 6, and PH1 rising again at half-period 8.

The frame checked waits for the synchroniser because an upset of sync to 2 (binary 10) lets the
frame counter step once and then holds it for one edge, exactly as after PD falls. The frame
started on that step is stretched, and it does not count as the next frame. The three frames
cover the slowest recovery, from sync 0 with active low, in which the first PH1 rises on the sixth
rising CLK edge.

READY must not rise before the correction has settled, so the model's frame offset
(`frame_offset_v`, the mean error over the frame that ends as READY rises) must be within
100 uV. The nominal sample's own offsets are small (147 uV in the main amplifier and -8 uV in the
null amplifier), and a READY one frame early still meets 100 uV with them. The script therefore
runs the wake case a second time with a copy of the parameters in which the raw offsets are
2.25 mV and -2.25 mV, three times the expected 0.75 mV sigma. Its failures are added to those of
the first run.

## Model parameters from block runs

The script imports scripts/model.py and makes its five block runs (main, null, capacitance, edges
and response) in the folder blocks/ of the run's folder, through the header and netlist that signoff gives
the bench at tt. It sets the folder up as the model bench does (`spice_start` and `prepare` with
the clock at 5 us), reads the parameters with `block_parameters` and writes them with
`write_parameters`, which refuses a missing or non-finite value. The model reads that file in the
cocotb runs, and the offsets run reads a copy with the two raw offsets replaced. The block runs
share nothing with the model bench's own runs, and the logic bench makes no whole-circuit offset
run.

A block run that fails, or that gives no value for a parameter, stops the script with exit status
1 before the cocotb bench runs, so `failures` is not printed. signoff then takes no figure from the
run at all, and both rows are reported as not measured. This was seen on a copy of the project
with an unknown subcircuit (nokit_cell) added to spice/narcaz_analog.spice, in which the main run
stopped.

tests/cases/model_tt.txt serves pytest alone. At tt the block runs differ from it only in the null
amplifier's figures (vos_null -7.78 uV against -7.73 uV, a_null 38044 against 38222).

## Running

    make logic
    signoff sim signoff/narcaz.toml logic

The block runs need $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so `python3 scripts/logic.py --work DIR`
runs outside signoff only with both set. The logs are left in the run's folder: reset.log,
bench.log and bench_offsets.log (every failed check is logged with `FAIL` and its samples), the
cocotb results in bench.xml and bench_offsets.xml, and the block runs' decks, logs and
parameters.txt in blocks/. The parameters are also printed in the bench's log (command.log), one
`logic: NAME VALUE` line each. cocotb is pinned in requirements.txt.

## Results

`signoff sim signoff/narcaz.toml logic` on commit 85c2022 printed `reset_unknowns = 0` and
`failures = 0` at tt, and both rows were met ("on the schematic", since bias and main_amp are
simulated as schematics). The reset test took 10753 samples. The cocotb runs checked 10, 11, 4
and 4 names in the four cases and 10 in the second wake run, with READY 59.167 us after PD fell
every time. The model's frame offset at READY was 0.73 uV with the parameters of the block runs
and 1.54 uV with the 2.25 mV raw offsets. The bench took 62 s of wall time, about half of it in
the block runs and most of the rest in the model's 1 ns steps.

The same bench before the interlock (commit a65e164, the new checks on the old sequencer, run
with `python3 scripts/logic.py --work DIR` and the committed parameters) printed `failures = 4`:
the overlap and gap checks of both register-state cases failed. The phase_register_states case
found the two states with both end registers set and period 1 or 3, in which the first rising
edge ends one phase and starts the other at the same instant. The random case found one such
state (sync 2, period 3). The pytest test `test_register_states_fail_without_the_interlock` runs
the phase_register_states case on the sequencer with and without the interlock (the fault patch
below) and requires 0 and 2 failed checks.

The flow after the interlock is reported in doc/notes/flow.md.

## Planted faults

Each fault was run by hand on a copy of the project at commit 09eab50 (`rsync` without .git and
the earlier runs, then `patch -p1`), with `signoff sim signoff/narcaz.toml logic` in the copy.
`signoff run --only faults` was not run.

| Fault | Patch | logic.failures | What failed |
|---|---|---|---|
| phase_interlock | tests/faults/phase_interlock.patch | 4 | overlap and gap checks of both register-state cases |
| phase2_decode | tests/faults/phase2_decode.patch | 15 | wake and frame checks in every wake, the first frame after an upset, the model's offset at READY in the offsets run (1265.60 uV) |
| aux_degeneration_length | tests/faults/aux_degeneration_length.patch | 1 | the model's offset at READY in the offsets run (412.43 uV) |

phase_interlock removes the interlock and brings back the decode on period[1] alone.
phase2_decode decodes the falling-edge term of PH2 from counts 2 and 3 instead of 1 and 2. Before
the interlock, PH2 then fell as PH1 rose, and `signoff run signoff/narcaz.toml --only faults -j 2`
on commit 7e06efd reported it caught with `failures = 6`. Through the interlock PH2's late end
register now holds PH1 off, so PH2 is high in half-periods 5 and 6 and PH1 in 1 and 2, and PH1 no
longer rises on a rising CLK edge.

aux_degeneration_length draws the main amplifier's aux source resistors ten times longer. The
block runs then give k_main = 0.0156 against 0.0848, and the correction settles more slowly. With the nominal offsets the model's frame offset at READY is 19.60 uV, within 100 uV, and
with the 2.25 mV raw offsets it is 412.43 uV, so the offsets run fails. A [[fault]] entry names one
row, so signoff/narcaz.toml lists the patch twice: aux_degeneration_length against doublet_min and
aux_degeneration_length_logic against logic_bench.

With READY decoded one frame early (`frames == 2'd0`, tried by hand on a copy of the project with
`python3 scripts/logic.py --work DIR` before the bench took its parameters from block runs), the
READY time fails in every wake, and the offsets run reads a frame offset of 1238.78 uV as READY
rises, against 100 uV. With the nominal parameters the offset check alone would not have caught it.

## Limits

- The bench checks RTL in Icarus. Timing of the placed and routed netlist is the flow's concern.
- The random-state case samples 40 of the 4096 register states. The phase_register_states case
  covers every state of the registers that decode the phases, with the others as in a running
  frame.
- The cocotb bench runs the model at tt only. The model's agreement with the transistors is a row
  of its own.
