# Sequencer through the stock flow

The sequencer (rtl/sequencer.sv) is taken from RTL to a routed layout on sky130_fd_sc_hd by the
stock OpenROAD flow scripts in $FLOW_HOME (platform sky130hd). flow/run.sh runs the flow's
`finish` target with flow/config.mk and flow/constraint.sdc into the work folder named on its
command line, build/flow by default. The folder must lie under build/ or outside the project, and
the script refuses any other. scripts/flow_report.py reads the figures from a work folder, and with
`--run` runs the flow into it first. The bench flow runs that command into its own folder, and

    signoff sim signoff/narcaz.toml flow

runs the bench alone and judges the rows flow_slack_slow, flow_slack_fast and flow_violations.
`make flow` runs the flow into build/flow and prints the same figures.

## Constraints

The clock is 200 kHz (5000 ns). ph1_late, ph2_late and hold are captured on the falling edge, and
the tightest register paths therefore have half a period.

| Port | Direction | Constraint |
|---|---|---|
| clk | in | 5000 ns period, driven by sky130_fd_sc_hd__buf_2, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| pd | in | driven by sky130_fd_sc_hd__buf_2, input delay 0 to 1000 ns against clk |
| ph1, ph2, clear, hold | out | 30 fF load, output delay 0 to 1000 ns |
| ready | out | 50 fF load, output delay 0 to 1000 ns |

Each phase output drives the first inverter of one switch driver in null_core (about 10 fF of gate)
over a route estimated at 20 fF, as in the whole-circuit benches. READY leaves the block for the
integrator's logic and is given a longer route. A fifth of the period is left outside the block on
every port.

Port delays count from the mean clock arrival at the registers (at_mean_arrival from signoff's
SDC helper), so they follow the built tree. The flow's own repair right after clock tree synthesis
is therefore skipped (SKIP_CTS_REPAIR_TIMING), and flow/post_cts.tcl reads the SDC again with the
tree built before it repairs and legalises.

PD asserts asynchronously and its release passes through the two-stage synchroniser. It is still
timed against clk, so that the repair keeps the recovery and removal checks of every register clean.

Every cell and net delay, on clock and data paths, is derated by 5 percent (0.95 early, 1.05 late).

The one tie cell (sky130_fd_sc_hd__conb_1, which holds the first synchroniser stage at 1) is padded
by one site on each side before every legalisation (flow/padding.tcl), because beside some cells
it breaks the kit's npc.2 rule in the GDS.

## Corners

The flow times both corners in one session (CORNERS = slow fast) and repairs hold to a margin of
0.1 ns (HOLD_SLACK_MARGIN). The Liberty files come from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib.

| Corner | Liberty file | Process | Supply (V) | Temperature (C) |
|---|---|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60.lib | ss | 1.60 | -40 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95.lib | ff | 1.95 | -40 |

At 1.60 V the kit's ss cells are slower at -40 C than at 100 C, and at 1.95 V its ff cells are
faster at -40 C than at 100 C. These two files therefore bound the range of the specification
(1.62 to 1.98 V, -40 to 125 C) as closely as the kit's Liberty files allow. This ordering was seen once in
an OpenSTA session that timed an earlier routed layout with all four files. That session is not
kept in the project.

Parasitics come from the flow's final report, which extracts the routed layout with OpenRCX and
the platform's rules at one nominal corner. Both timing corners use that one extraction.

## Figures

| Figure | Meaning | Read from |
|---|---|---|
| slack_ss_ns | worst setup, hold, recovery or removal slack at slow (ns) | 6_corner_slack.rpt |
| slack_ff_ns | the same at fast (ns) | 6_corner_slack.rpt |
| violations | DRC violations left by the detailed router | 5_route_drc.rpt and 5_2_route.json |

The flow's own reports give the worst slack over both corners together. flow/corner_slack.tcl
therefore runs after the final report, in the same session, and writes report_checks for each
corner and each of max and min into 6_corner_slack.rpt, with the session's units on top. The
violations are the entries of the detailed router's DRC report, and the router's metric
detailedroute__route__drc_errors must give the same count.

Note that the flow exits with success even when the detailed router leaves violations, and only
the figure catches them. The script exits non-zero when the flow fails, when a report is missing, when
the time unit is not 1 ns, when a corner has no setup or no hold path, when any path lacks a
readable slack, or when the DRC report and the metric disagree.

## Results

Run with `signoff sim signoff/narcaz.toml flow` and with `make flow` on commit 31f69e5. Both gave
the same figures.

| Figure | Limit | Result |
|---|---|---|
| slack_ss_ns | at least 0 | 0.638 ns |
| slack_ff_ns | at least 0 | 0.154 ns |
| violations | at most 0 | 0 |

At both corners the worst path is the hold check from sync[0] to sync[1], the synchroniser's direct
register-to-register connection. The worst setup slack is 1497.5 ns at slow, on the path from the
hold register to the hold port. The repair after the tree added one hold buffer, on pd.

The routed block holds 12 registers, 16 multi-input cells, 6 inverters, 8 buffers from the
flow's port buffering and timing repair, and 5 clock buffers and inverters. Its 629 um2 of cells
fill 26 percent of the core (about 49 by 49 um) in a 60 by 60 um die.
The router reported no antenna violation. The platform's KLayout deck, run once on that GDS with
the flow's `drc` target (WORK_HOME=build/flow), found no violation.

After the phase interlock of review R26 (doc/notes/logic.md), `signoff sim signoff/narcaz.toml flow`
on commit 85c2022 gave 0.641 ns at slow, 0.154 ns at fast and no violation. The worst path is still
the hold check from sync[0] to sync[1], and the worst setup slack is now 1497.3 ns at slow, from
ph1_late to the ph1 port. The run took 76 s of wall time and 89 s of user time.

The bench took 67 s of wall time and 77 s of user time when it ran alone on two cores
(NUM_CORES = 2). Two flow runs at once took about 81 s each, on commit 88b61d3, whose flow differs
in comments only.
