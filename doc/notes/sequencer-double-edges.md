# Sequencer counted every clock edge twice in co-simulation

The first whole-circuit run with the sequencer in d_cosim gave phases of half the expected length
and a frame of 10 us instead of 20 us, while the same RTL in a plain Icarus testbench was right.

Cause: the adc_bridge between CLK and the co-simulated RTL had separate low and high thresholds
(0.3 and 0.7 of the supply). Between them the bridge output is unknown, so each rising edge reached
Icarus as 0 to X and X to 1, two rising edges.

Fix: benches/narcaz.inc gives the input bridge one threshold at half the supply
(`in_low = in_high = vdd/2`), so that every edge passes from one level straight to the other.

The ports of a d_cosim vector are also taken most significant bit first, so the instance lists
`[pd clk]` for `digital_in[1:0]` and `[ready hold clear ph2 ph1]` for `digital_out[4:0]`. This was
checked with a one-module deck in which each output bit had a known value.
