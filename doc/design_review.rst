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
