# Null core first cut

These failures were met while sizing null_core with an emulated bias and then with the bias that
landed (plain ngspice decks outside the project).

- The folded branches collapsed at first. In the kit's models the current per um at a given vbp
  depends strongly on width: a W = 14 um pfet_01v8 at L = 2 um carried 4.5 uA instead of 7 uA.
  The current sources are now repeated copies of the bias block's own reference units
  (nfet_01v8 W = 2, pfet_01v8 W = 4, both L = 2), so they copy its current per um exactly.
- The twin switches did not cancel charge injection. The switches on NO see a few femtofarads
  outside, while their twins were driven straight from VREF, so whichever device turned off last
  carried another share of the channel charge onto its capacitor. That left 164 uV between vcn and
  vcnr and 85 uV between vcm and vcmr. The twins now reach VREF through 150 kOhm of poly, with a
  5 fF wire estimate on NO and on each twin node, which brings the step to a few microvolts at the
  three corners. The layout must load the twin nodes as it loads NO.
- Refreshing vcnr through 300 kOhm slowed the first phase-1 settling to 4.3 us at tt. 150 kOhm gives
  3.75 us.

Known weak points of this cut, seen in plain ngspice runs with the bias that landed and not yet
mended: the 2 uA aux tail sits at about 0.08 V at ss, 1.62 V and -40 C, so it runs in triode and
light; the folded branches carry 1.1 uA each; and the amplifier draws 11.7 uA against the 25 uA
that the budget allows. None of these moves a row at the three corners of the sign-off run.

Operating point at ss, 1.62 V and -40 C in phase 2 (loop2 deck of the sign-off run, rerun with an
.op and the node voltages printed): main tail 0.28 V, main pair drains 0.83 V, output-stage switch
drop 4 mV, null tail 0.19 V, null aux tail 0.085 V, fold nodes 1.32 V (0.30 V below AVDD), and vbpc
at 0.081 V. The PMOS cascode bias is within 81 mV of AVSS there, so a colder or lower supply, or a
bad mismatch sample, would take fold headroom away first. This is to be checked in the crossings.

The weak points above were met again in the crossings and are mended in doc/notes/bias-constant-gm.md
and doc/notes/headroom.md.
