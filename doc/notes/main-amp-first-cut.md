# Main amplifier first cut

These failures were met while sizing main_amp in a unity-gain follower with an emulated bias
(plain ngspice decks outside the project, loop gain by Tian's method).

- Phase margin 52 deg with a 2 kOhm nulling resistor. Raising Rz to 4.4 kOhm puts the zero near the
  output pole and gives at least 69 deg at every corner tried.
- DC gain 68.6 dB at ff, 1.98 V and 125 C with the output device at L = 1 um. L = 1.5 um gives
  70.3 dB, and Cc went from 7.2 to 8.8 pF to win back the margin that the larger first-stage
  capacitance cost.
- Wide vbn sinks carry more than 1 uA per um of width (136 uA on W = 120 against a W = 4
  reference), because the kit's threshold depends on total width. The output sink is W = 108 for
  about 120 uA. The bias that landed defines vbn with a W = 2 reference, against which the sinks run
  7 to 23 percent above their design currents. This is left in the first cut and shows in the
  active current.
- A strong-inversion aux pair would leave its tail near 0.1 to 0.2 V at ss and -40 C with the input
  at 0.9 V. The aux pair runs in weak inversion with 21 kOhm source resistors, which set
  gm_aux/gm_main near 0.1 and keep it linear over about 80 mV.
