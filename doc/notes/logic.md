# Logic bench of the sequencer

The sequencer (rtl/sequencer.sv) is judged as RTL by one command bench, `logic`, which runs
`python3 scripts/logic.py` in the run's folder. The script builds two simulations there from
rtl/ and tests/logic/, runs them and prints one figure from each. It exits with 1 when a build or
a simulation fails or a figure is missing, so nothing built earlier is ever reused, and a planted
fault in a copy of the project is simulated from its own sources.

| Figure | Row | Limit | Simulation |
|---|---|---|---|
| logic.reset_unknowns | logic_reset | at most 0 | Icarus testbench tests/logic/reset_bench.sv |
| logic.failures | logic_bench | at most 0 | cocotb bench tests/logic/sequencer_bench.py, sequencer beside the model |

Both rows run at tt alone with `no_corners`, since Icarus has no process, supply or temperature.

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
(rtl/narcaz_model.sv) side by side, and cocotb drives CLK and PD. The model reads
tests/cases/model_tt.txt. Each check has a name and fails once however many of its samples fail,
and `failures` is the number of failed checks of all cases. A case that raises an error or runs
past 20 ms of simulated time adds one failure.

| Case | Stimulus | Checks |
|---|---|---|
| wake_from_power_down | PD high for three periods, then released for three periods and five frames | outputs at their reset levels after every CLK edge in PD, the wake sequence, the frame, the model's offset at READY |
| power_down_mid_frame | one wake, then PD asserted once in each half-period of the frame (at 0.1 to 0.8 of the half-period), held for 1.5 periods, and released for three periods and three frames | PD resets every output within 1 ns, and every check of the case above after each release |
| random_register_states | PD low throughout; 40 times a random value is deposited in every register of the sequencer (seed 7) and one frame is run | the deposits read back, and PH1 and PH2 are never both high |

The frame checks are: PH1 and PH2 never overlap, every gap between them is at least a
half-period and the phases alternate, PH1 and PH2 each repeat every four periods, and each phase
lasts three half-periods and sits at the edges in the table above. The wake checks are those of
the table's rows on the first PH1, CLEAR, HOLD and READY, each of which changes exactly once after
PD falls.

READY must not rise before the correction has settled, so the model's frame offset
(`frame_offset_v`, the mean error over the frame that ends as READY rises) must be within
100 uV. The nominal sample's own offsets are small (147 uV in the main amplifier and -8 uV in the
null amplifier), and a READY one frame early still meets 100 uV with them. The script therefore
runs the wake case a second time with a copy of the parameters in which the raw offsets are
2.25 mV and -2.25 mV, three times the expected 0.75 mV sigma. Its failures are added to those of
the first run.

## Running

    make logic
    signoff sim signoff/narcaz.toml logic
    python3 scripts/logic.py --work build/logic

The logs are left in the run's folder: reset.log, bench.log and bench_offsets.log (every failed
check is logged with `FAIL` and its samples), and the cocotb results in bench.xml and
bench_offsets.xml. cocotb is pinned in requirements.txt.

## Results

`signoff sim signoff/narcaz.toml logic` on commit 93ff3ca printed `reset_unknowns = 0` and
`failures = 0`, and both rows were met. The reset test took 10753 samples. The cocotb runs checked
10, 11 and 2 names in the three cases and 10 in the second wake run, with READY 59.167 us after
PD fell every time. The model's frame offset at READY was 0.73 uV with the nominal parameters and
1.54 uV with the 2.25 mV raw offsets. The whole bench takes about 10 s, most of it in the model's
1 ns steps.

## Planted fault

tests/faults/phase2_decode.patch decodes the falling-edge term of PH2 from counts 2 and 3 instead
of 1 and 2, so PH2 is high in half-periods 5 to 7 and falls as PH1 rises. `signoff run
signoff/narcaz.toml --only faults -j 2` reported it caught by logic_bench with `failures = 6`, on
commit 7e06efd before the branch took the regenerated model parameters. On commit 93ff3ca, in a
copy of the project with the patch applied, `signoff sim signoff/narcaz.toml logic` again printed
`failures = 6`: the gap and the phase placement fail in both wake cases of the nominal run and in
the wake case of the offsets run.

With READY decoded one frame early (`frames == 2'd0`, tried by hand on a copy of the project with
`python3 scripts/logic.py --work DIR`), the READY time fails in every wake, and the offsets run
reads a frame offset of 1238.78 uV as READY rises, against 100 uV. With the nominal parameters the
offset check alone would not have caught it.

## Limits

- The bench checks RTL in Icarus. Timing of the placed and routed netlist is the flow's concern.
- The random-state case samples 40 of the 4096 register states. Freedom from overlap in every
  state rests on the decode, in which bit 1 of the frame counter gates PH1 low and PH2 high.
- The model runs at the tt parameters only. Its agreement with the transistors is a row of its own.
