Design review
=============

The plan was reviewed before design work from the specification, the plan and the locked limits
alone, by hand from the kit's model files, with no simulation. Each finding below names a failing
case that the review could show, and the plan was changed for it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ff, 1.98 V and 125 C a plain folded cascode gives 50 to 66 dB, and the null output must
       move by VCM - VCN (20 to 30 mV on a bad sample), which leaves 14 to 34 uV of residual offset.
     - high
     - A_null of at least 80 dB at every corner, from long-channel cascodes and current sources,
       measured from NP to NO with the aux pair and switches attached.
     - loop1 prints ``a_null_db`` at every corner (project row ``a_null``), and the offset row.
   * - R2
     - After a long hot power-down the four storage nodes leak to AVSS. In the first phase 2 the
       null amplifier must slew VCM by 0.8 V, and the offset is still near 1 mV when READY rises.
     - high
     - CLEAR and HOLD tie all four storage nodes to VREF during the bias window. VREF has at most
       100 kOhm Thevenin resistance and settles to 0.1 percent in 10 us with the storage attached.
     - The wake bench, which starts with the storage nodes at AVSS.
   * - R3
     - One phase 2 of 7.5 us settles the correction to 1 percent only for fz of at least 98 kHz,
       and the NO node carries the VCN level onto Cm at each phase-2 start.
     - high
     - fz of at least 100 kHz and at most a fifteenth of the unity-gain frequency at every corner,
       both a transconductance over a MIM capacitance from one bias. NO is at most 1 percent of Cm,
       and its kick is a 5 uV line of the offset budget.
     - loop2 prints ``doublet_khz`` at every corner (project row ``doublet_min``), and the offset
       and wake rows.
   * - R4
     - With the sequencer inside the top level, an .op, .ac or .noise has no clock edge, so the
       phase pins are unknown and the loop benches measure the null output open.
     - medium
     - An analog top level (narcaz_analog) with the phase pins as ports. AC and noise benches drive
       them from DC levels and pin the held storage nodes through their own reset switches.
       VCN and NAUX are joined one level above null_core.
     - loop1, loop2 and noise, which instantiate the analog top level with held pins. loop1 probes
       the null self-loop between VCN and NAUX.
   * - R5
     - Input pairs sized for the noise row put about 5 pF of gate on OUT, which with an output
       stage sized for 20 pF brings the phase margin to about 54 deg at ss and 125 C.
     - high
     - The output stage is sized for 25 pF with gm of at least 0.86 mS at ss and 125 C, and the
       mirror pole stays above ten times the unity-gain frequency. The noise rows are stretch rows.
     - pm_phase1, pm_phase2 and ugf_phase2 on the whole circuit with its real input pairs.
   * - R6
     - At ff, 1.98 V and 125 C off PMOS devices in the drivers and the output stage come near
       250 nA before the bias switches are counted.
     - medium
     - Every PMOS that sits off across the supply in power-down is pfet_01v8_hvt with L of at
       least 0.35 um, power-down NMOS switches are nfet_01v8, and leakage is summed device by device.
     - pd_current, with the pd bench printing each block's share.
   * - R7
     - If the supplies ramp with PD low, READY can start high and both phases can be high for a
       half-period, which joins Cn to Cm through NO.
     - medium
     - PD must be high while the supplies ramp, as the chip's power-on reset keeps it. Both phases
       are decoded from one frame counter, and bit 1 of that counter separates them from any state.
     - The Icarus reset test (row ``logic_reset``) and the logic bench case
       ``random_register_states`` (row ``logic_bench``), both in the logic bench.
   * - R8
     - If CLK stops in phase 1 or a gap at 125 C, Cm and Cmr hold unrefreshed and the offset
       drifts past 60 uV within a few milliseconds while READY stays high.
     - medium
     - None, because the specification asks for no clock monitor. The datasheet states that READY
       assumes a running CLK. A clock-loss detector is a candidate addition.
     - No test; the caveat stands in doc/datasheet.md (READY and a stopped clock).
   * - R9
     - ngspice's default truncation allowance on a 3 pF storage node is millivolts on Cm, and the
       CPU time of one offset run at microvolt tolerances was not shown.
     - medium
     - The offset, wake and track benches take their tolerances from a convergence study, and the
       CPU time of one offset run is measured.
     - The convergence note in doc/notes and the CPU time in the README.

Review of the first circuit
---------------------------

The first whole circuit was read as netlists and waveforms, and its benches were run at the three
sign-off corners and at six crossings of the ranges. Each finding names the failing case seen.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by

   * - R10
     - At ss, 1.62 V, -40 C with low R and C every operating point of loop1 once fell back to a
       transient one, and A_null read 10.4 dB in one run and 85.4 dB in the next.
     - high
     - Every simulation starts with ngspice's transient fallback off (benches/spice.toml), so a
       failed operating point voids the run, and the loop, headroom and noise benches refuse a
       log that shows a fallback or a failed analysis. The fixture converges by gmin
       stepping at all five corners and over mismatch.
     - tests/cases/op_refused.sp and its test; the ss_rlow corner, under which a_null and
       a_null_mismatch (10 samples) run.
   * - R11
     - At ff, 1.98 V, 125 C with high R and C the weak-inversion main pair followed a bias that
       held its current, not its gm, and the phase-2 unity-gain frequency was 2.010 MHz.
     - high
     - A constant-gm beta multiplier whose nfet_01v8_lvt core matches the main pair's length and
       density, so the unity-gain frequency follows 1/(R Cc). The least figure over the five
       corners and the crossings is 2.64 MHz (ff_rhigh at 1.62 V), against 2.4 MHz designed.
     - ugf_phase2 (ss, 125 C) and the project row ugf_crossings (ss, ff_rhigh); the crossings
       sweep.
   * - R12
     - At ss, 1.62 V, -40 C with low R the PMOS cascode gate sat 76 mV above AVSS and the null aux
       tail was in triode. Once the input range was included, the null input tail also fell into
       triode at the low end of the 0.2 Vpp input whenever the supply was 1.62 V.
     - medium
     - pfet_01v8_lvt cascodes at L = 8 um with an lvt vbpc diode, VREF at 0.57 AVDD, the null
       tails on a quarter-density vbnt line, and a null input pair twice as wide. The least
       margin above saturation is 69 mV over the five corners, the five crossings and the input
       range (doc/notes/headroom.md).
     - The headroom bench and its rows headroom_phase1 and headroom_phase2 at every corner.
   * - R13
     - RSTN is active high, so an integrator or a later editor could wire it inverted and leave
       the null storage tied to VREF.
     - low
     - Renamed CLEAR in the sequencer, the circuits, the benches and the docs, before the core was
       drawn.
     - Every whole-circuit bench, which runs the renamed pin.
   * - R14
     - The held .noise estimate in phase 2 is set by the null amplifier's flicker noise, which the
       phase-1 self-loop and the doublet do not let its devices grow enough to suppress.
     - stretch
     - None in the held estimate. The row stays a listed stretch miss with its best figure. The
       fold bench feeds the null amplifier's .noise spectrum to the real-number model as a seeded
       sequence and prints the folded phase-2 figure beside it (stretch row noise_fold_phase2).
     - The noise bench and the fold bench at every corner (listed in signoff/pending).

Review of the crossing corners, the drawn core and the model bench
------------------------------------------------------------------

One reviewer, given the specification and the plan, worked cases through the crossing corners,
the drawn core and the model bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by

   * - R15
     - A common-centroid split of the null aux pair (W = 1, L = 8 um) made 0.25 um fingers, which
       no nfet_01v8_lvt model bins after extraction.
     - high
     - The aux pair is W = 2, L = 16 um in four 0.5 um fingers, and the layout script refuses a
       finger under the model's minimum.
     - Every bench on the extracted core, and the layout script's size check.
   * - R16
     - The transistors' offsets lie within a few microvolts, so the 20 uV model agreement cannot
       tell a model from a constant.
     - high
     - Project rows model_vcn_level and model_vcm_level (model against transistors on VCN - VCNR
       and VCM - VCMR at the end of the offset run, within 3 percent) on the runs of the locked
       row, and model_stress (settled offset at ff with a clock twenty times slower, within
       10 uV). The storage levels follow the raw offsets over the aux gains, so the level rows
       judge the offsets and aux gains of both amplifiers and nothing else. Both loops null the
       model and the transistors alike, and the twins cancel each pair's droop, so model_stress
       fails only a model whose droop terms no longer cancel within a pair. A model with every
       step and droop zeroed, or with gm_null, the NO capacitance or the main pole off by two,
       meets all three rows. The model's steps are judged over the first two frames after CLEAR
       falls, where the loops have not nulled them: rows model_frame1, model_frame2,
       model_step_null, model_step_main and model_startup_ripple (doc/notes/model.md).
     - The level rows and model_stress, with the fault model_without_main_droop, which drops the
       droop of vcm alone and fails model_stress; the rows of the first frames, with the fault
       model_without_main_injection, which drops the charge that PH2 leaves on vcm and vcmr and
       fails model_step_main.
   * - R17
     - One threshold printed twice does not show that a block run shares the offset bench's
       mismatch draws.
     - medium
     - Every block run of the model bench instantiates the offset bench's own hierarchy as its
       only IP instance and sets its measurement up through forced pins and hierarchical nodes.
       The bench compares the threshold shift (delvto) of every MOS of bias, main_amp and the
       extracted null_core, by the names in the netlist, between each block run and the offset
       run, and exits non-zero on any difference.
     - The model bench's draw check, and tests/test_model.py, where a kit device placed ahead of
       the IP (tests/cases/kit_device_ahead.spice) makes the check fail.
   * - R18
     - The locked offset row names tt, ss and ff, so the crossing corners saw no mismatch sample.
     - medium
     - Project rows offset_crossings (10 samples at ss_rlow and ff_rhigh) and a_null_mismatch
       (10 samples at ss_rlow).
     - Those rows.
   * - R19
     - The injection balance lives outside the switches, and a drawn core that loads NO and the
       twin nodes differently leaves the storage steps above the budget.
     - medium
     - NO and each twin node are drawn from one template, each twin resistor's head is at its
       switch, and dummy drains on the twin nodes copy the cascode and mirror drains and the
       other phase's switch on NO.
     - The offset bench prints the step of vcn - vcnr and vcm - vcmr at each phase end (rows
       step_null and step_main), and the wiring bench prints the extracted capacitance of NO and
       each twin node.

Review of the constant-gm bias
------------------------------

The change to a constant-gm bias, lvt cascodes and a higher VREF (doc/notes/bias-constant-gm.md)
went to one reviewer with the specification and the plan alone, who built the described devices
in decks of its own at nine corners. R20 to R24 are its findings; the figures in the fix column
are from the project's benches after the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by

   * - R20
     - With the bias proportional to absolute temperature over R, the null input tail's worst case
       moved to ss, 1.62 V, 125 C with low R: 34 mV above saturation at mid-input and 40 mV into
       triode at the low end of the tracking input (0.71 V). The null aux tail had 45 mV there.
     - medium
     - The null tails run from a new vbnt line whose diode is four units in parallel (0.5 uA a
       unit, vdsat about 0.10 V when hot), and the null input pair is W = 18 um. The headroom bench
       now runs at the middle and both ends of the input range, and the crossings include
       ss_hot_rlow, where the least margin is 76 mV.
     - headroom_phase1 and headroom_phase2 at every corner, and the crossings sweep.
   * - R21
     - Halving the aux tail cut gm_aux to 3.9 to 5.6 uS, so the phase-1 self-loop settles to 1e-4
       in 4.9 to 7.1 us, not in the 5 us designed, and the full ±8 mV correction needs about
       ±110 mV on Cn, where the PMOS cascode keeps only about 26 mV at ss, low R, 125 C.
     - low
     - None beyond a restated target: the loop reaches about 6e-5 within the 7.5 us of phase 1,
       under 0.2 uV at the input from a 3 mV raw offset. The ±8 mV range is ten sigma of the raw
       offset; the mismatch runs reach about ±30 mV on Cn.
     - The offset rows over mismatch at five corners and the wake row.
   * - R22
     - vbpc, clamped to AVDD in power-down, was slewed down by a 1 uA sink into about 2.3 pF of
       cascode gates and took 5.2 to 6.6 us to settle within 1 mV after PD fell.
     - low
     - The vbpc sink is one 2 uA unit under a 135 kOhm drop, and the bias bench loads vbpc with
       the gate area of both cascodes (pfet_01v8_lvt W = 96, L = 8 um). Start-up is at most
       1.33 us by the bench's 5 percent criterion.
     - startup at every corner.
   * - R23
     - The bias and VREF draw 17.6 uA at tt against the 15 uA budget line.
     - low
     - None needed: after the fixes they draw about 20 uA, and the whole analog current is
       187 uA against the 220 uA limit. The budget is recorded in doc/notes/bias-constant-gm.md.
     - active_current at tt.
   * - R24
     - The core current falls with the supply, so the least unity-gain frequency is at ff, high R
       and C, 125 C and 1.62 V, which CI runs only at 1.98 V.
     - low
     - Run once outside CI: 2.64 MHz there, against the 2 MHz limit and the 2.4 MHz target.
     - The crossings sweep (doc/notes/crossings.md).

Review of the drawn core, the model and the logic
-------------------------------------------------

The landing of the drawn core, the model, the sequencer's benches and the datasheet was read as
netlists, layout script, benches and waveforms, and rerun on a fresh clone. R25 to R38 below are
its findings with what was done for each. R30, R33 and R34 belong to the drawing of main_amp and
bias, and R37 and R38 to the clock monitor; they stand open until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R25
     - Both loops null the transistors and the model to within about a microvolt and the twins
       cancel the droop, so the model rows could not fail: a model with every step and droop
       zeroed, or with gm_null, the NO capacitance or the main pole off by two, passed all of them.
     - high
     - Project rows over the first two frames after CLEAR falls, at the runs of the model
       agreement row: model_frame1 and model_frame2 (each frame's mean error, within 10 percent or
       20 uV), model_step_null and model_step_main (each storage pair's step at its phase end,
       within 1 uV) and model_startup_ripple (OUT minus source, low-passed at the main pole).
       Four disagreements that these rows found were fixed in the model
       (doc/notes/model-first-frames.md). Rerun on five tt runs, the rows catch every step zeroed and gm_null halved,
       but not every droop zeroed, gm_null doubled, the NO capacitance doubled or the main pole
       halved. model_startup_ripple misses at 7 of 15 runs and stands in signoff/pending. R16's
       wording and model_stress's description now say what they can catch.
     - Those rows, and the fault model_without_main_injection, which removes the charge PH2
       leaves on vcm and vcmr and fails model_step_main.
   * - R26
     - From a state with both phase-end registers set, PH1 falls and PH2 rises in the same
       instant. The cocotb bench counted a zero-length interval as no overlap, and in gates the
       handoff becomes an overlap of a gate delay.
     - medium
     - Each phase also requires the other phase's end register low, which changes no normal
       timing. The bench fails on coincident edges and, after every random register state and
       each of the 16 values of the phase registers, checks that every gap is at least a
       half-period and that the next frame is normal (doc/notes/logic.md).
     - logic_bench, and the fault phase_interlock, which removes the interlock and fails it.
   * - R27
     - The cocotb bench drove the model with a parameter file committed by hand, so a circuit
       change that slows the correction never reached the READY check.
     - medium
     - The logic bench runs the model bench's block runs at tt in its own folder and drives the
       model with what they give. tests/cases/model_tt.txt stays for pytest alone.
     - logic_bench, and the fault aux_degeneration_length_logic (the aux degeneration patch run
       against logic_bench), which fails it with 1 failed check.
   * - R28
     - The datasheet named the last commit that changed one of the run's inputs, which left out
       the scripts that made the figures.
     - low
     - ``make check`` records the commit checked out, with any files that differ from it, beside
       the run's folder before ``signoff run`` starts, and the datasheet names that record.
     - tests/test_datasheet.py (a clean tree, a changed file, a missing or garbled record).
   * - R29
     - null_core's vcn and naux pins sat 80 um across and 100 um apart, joined at the top level
       by an ideal node, so the VCN route and its coupling to the phase lines were never drawn.
     - high
     - The NAUX link is drawn inside null_core as the mirror of the VCNR riser, with the naux pin
       beside the vcn pin. The wiring bench prints vcn (with naux) and vcnr with their coupling
       to ph1, ph2, clear and hold.
     - The wiring rows (report-only), step_null, and the offset rows on the extracted core.
   * - R30
     - The start-up bench judges each load current against its own end value, so a kick path that
       stays partly on or a core parked at a low-current point still passes.
     - medium
     - Open: belongs to the drawing of main_amp and bias.
     - Not yet covered.
   * - R31
     - ugf_crossings, offset_crossings and a_null ran at 1.98 V alone at ff_rhigh, while the
       crossings' least unity-gain frequency, margin and A_null were at ff with 1.62 V. bias.spice
       said that its core matched the main pair's length and density.
     - medium
     - Those rows run at 1.62 and 1.98 V, and pm_phase1_supplies and pm_phase2_supplies hold both
       margins at ff and ff_rhigh at both supplies. The bias comment now says what the core
       shares with the pair (lvt, weak inversion) and that the length and density differ.
     - Those rows.
   * - R32
     - The phase-2 noise (387 nV/rtHz at tt) came from small mirror sinks, fold sources and the
       input pair, all flicker.
     - high (stretch row)
     - The null amplifier was resized for flicker (doc/notes/noise-phase2.md): a 1500 um2 pair at
       gm/ID 29, degenerated lvt fold sources, degenerated sinks in weak inversion, a long aux
       pair. The held estimate is 26 to 40 nV/rtHz at every CI corner and crossing.
     - noise_phase2 and noise_fold_phase2 at every corner, and the crossings sweep.
   * - R33
     - The main amplifier's mirror pole sits near its unity-gain frequency, and a drawn main_amp
       adds wiring on nd and n1.
     - low
     - Open: belongs to the drawing of main_amp.
     - Not yet covered.
   * - R34
     - Once main_amp is its own cell, VCM and VCMR cross the top level undrawn.
     - high
     - Open: belongs to the drawing of main_amp and bias (the analog top assembly).
     - Not yet covered.
   * - R35
     - The minimum NP switch put 27 to 39 nV/rtHz of thermal noise in series with the null gate,
       and a larger pair loads OUT and lifts fz.
     - high
     - The NP gates are W = 1.5 um lvt devices (8 kOhm at ss, -40 C); at W = 5 um (2 kOhm) their
       charge at INP raised the tracking error fivefold and the model's clock ripple above
       100 uVpp (doc/notes/noise-phase2.md, attempt 3). Main_amp's Miller capacitor
       went from 8.8 to 9.9 pF for the null gates on OUT, and Cm and Cmr from 5.03 to 16.2 pF with
       the pair's gm. The current into INP is reported.
     - noise_phase2, pm_phase1, pm_phase2, the supply rows, doublet_min, input_current and
       input_current_peak.
   * - R36
     - pfet_01v8 fold sources in strong inversion lose their gate drive at ss_rlow.
     - medium
     - The fold sources are pfet_01v8_lvt at gm/ID 10 to 15 on a reference inside null_core,
       two fingers of the same device on four times the degeneration, fed from vbnt like the
       tails. vbp left null_core's ports. The reference and its sink are in the headroom table.
     - headroom_phase1 and headroom_phase2 at every corner, their mismatch rows, and
       a_null_mismatch.
   * - R37
     - READY stays high over a wound-up correction after an input overload.
     - high
     - Open: belongs to the clock monitor and overload detector.
     - Not yet covered.
   * - R38
     - The clock monitor's trip time spreads wider than its window, and it can trip during wake.
     - medium
     - Open: belongs to the clock monitor.
     - Not yet covered.

Review of the low-noise null amplifier
--------------------------------------

The resized null amplifier (fold sources on a reference inside null_core, degenerated sources and
sinks, vbp out of null_core's ports) changed the plan, so one reviewer who had no part in it
checked it from the specification, the plan and a description of the circuit alone. The reviewer
rebuilt the amplifier in ngspice decks of its own from the kit's models, without the project's
netlists, and reported five findings. Each was checked on the project's schematic and answered as
below. Parts that held in the review: the bias ratios over nine process, supply and temperature
points, the pair's and tails' headroom, the raw offset (0.28 mV sigma), the self-loop over 40
samples, the noise at every point tried, the power-down and active current, the NP switch's charge
at INP and the NO node's loading. The review also measured the NP switch at 2.0 kOhm at ss,
-40 C, where the schematic's comment said 6 kOhm; the comment now gives the simulated value,
and the gates were later narrowed to W = 1.5 um (8 kOhm) for the charge they put on INP.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R39
     - At ff, 1.62 V and 125 C, NO at VREF leaves 0.70 V for the fold source, its degeneration and
       the PMOS cascode. A_null was 81.4 dB nominal and 80.1 to 83.5 dB over 10 samples on the
       first sizing, and the reviewer's rebuild put a quarter of its samples below 80 dB.
     - high
     - Fold degeneration from 12 to 8 kOhm and the vbpc drop from 120 to 100 kOhm give the
       cascode the room. Over 10 samples at 1.62 V A_null is 83.5 to 85.8 dB at ff and 85.4 to
       87.2 dB at ff_rhigh (schematic, commit a0fcb48 and later).
     - a_null_mismatch, now at ss_rlow and ff at both supplies, and a_null at both supplies.
   * - R40
     - The cascode current (1.7 uA) is the remainder of the fold current (8.4 uA) after the pair,
       and the fold current was set by a two-unit reference, so the reference's mismatch counts
       five times. The sinks' degeneration turns the spread into drain voltage, and the mirror
       cascode xmcp had 41 mV above saturation on one of 10 samples at ff and 1.62 V.
     - medium
     - The reference takes four vbnt units (2 uA), and vbnc's drop went from 400 to 350 kOhm.
       Over 10 samples at 1.62 V the least margin is 71 mV (ss_rlow), 80 mV (tt) and 90 mV (ff).
       The review proposed strings of units at a longer length. One L = 8 um device tried in their
       place does not track the L = 2 um tail units, which fall in another model bin: the cascode
       current went from 2.2 uA at ss_rlow to 0.05 uA at ff_rhigh. Units of the tail's own
       geometry were kept.
     - headroom_mismatch_phase1 and headroom_mismatch_phase2 (10 samples at tt, ss_rlow and ff,
       1.62 V), and the headroom table, which lists the fold reference and its sink.
   * - R41
     - In power-down vbpf sits at AVDD, and with 1 uA of reference current the 9 pF of fold gates
       took 10 to 17 us to settle after PD fell, close to the first phase 1.
     - low
     - The reference current doubled to 2 uA with the fix of R40. No bench times the fold current
       alone; the wake row covers the effect.
     - wake (READY at 59.0 us with the first frame within 0.17 uV, 2 samples at ss on the
       schematic; 8 samples in CI).
   * - R42
     - gm_aux/gm_pair is now about 1/30 where the plan asked for 0.1, so the aux correction range
       is about ±4.4 mV at ss and -40 C, the self-loop takes 5.5 to 6.6 us to settle to 1e-4 in
       the review's rebuild, and VCN sits 30 times the null offset from VREF.
     - low
     - None needed: the raw offset is 0.28 mV sigma in the review's rebuild, so 4.4 mV is 15 sigma.
       On the schematic the self-loop's time constant is 0.5 to 0.9 us, so PH1 leaves about 3e-4
       of the raw offset at ff_rhigh, 0.3 uV from 1 mV. The plan's rules are restated in
       doc/notes/noise-phase2.md: a correction range of at least ten times the raw-offset sigma,
       and a PH1 residual below 1 uV for a 1 mV raw offset.
     - The offset rows over mismatch, step_null, and the wake row.
   * - R43
     - The doublet's upper bound, a fifteenth of the unity-gain frequency, was not shown where the
       unity-gain frequency is least. Scaled from recorded figures, ff at 1.62 V and 125 C would
       give about a twelfth.
     - low
     - None needed: simulated on the schematic, loop2 gives 3.52 MHz and 194 kHz (an eighteenth)
       at ff with 1.62 V, and 2.46 MHz and 112 kHz (a twenty-second) at ff_rhigh with 1.62 V.
     - loop2 at both supplies at ff and ff_rhigh (rows pm_phase2_supplies and ugf_crossings,
       which print the doublet beside them).
