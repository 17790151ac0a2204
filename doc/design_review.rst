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
     - The Icarus reset test and a logic bench case from random register states (both pending).
   * - R8
     - If CLK stops in phase 1 or a gap at 125 C, Cm and Cmr hold unrefreshed and the offset
       drifts past 60 uV within a few milliseconds while READY stays high.
     - medium
     - None, because the specification asks for no clock monitor. The datasheet states that READY
       assumes a running CLK. A clock-loss detector is a candidate addition.
     - No test. Open.
   * - R9
     - ngspice's default truncation allowance on a 3 pF storage node is millivolts on Cm, and the
       CPU time of one offset run at microvolt tolerances was not shown.
     - medium
     - The offset, wake and track benches take their tolerances from a convergence study, and the
       CPU time of one offset run is measured.
     - The convergence note in doc/notes and the CPU time in the README.
