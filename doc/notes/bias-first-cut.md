# Bias first cut

These failures were met while designing the bias and its start-up bench.

- A long pfet_01v8_hvt start-up pull-up (L = 8 or 20 um) stopped ngspice with a model-parameter
  error at ss. It was replaced by a pull-up gated from vbnc.
- The first start-up device tied vbp to vbn, which parked the core at a low current and took 4.7 us
  at ss, 1.62 V and -40 C. Pulling vbp to avss instead starts it in 0.7 us.
- Single narrow mirror devices copied another current per um than the wide loads, and vbpc headroom
  fell to 0.17 V at ss. Two unit devices in series, with retuned resistors, restored it.
- The plain beta multiplier (L = 2, K = 4) spread its current by -22 to +35 percent over the corners.
  Drawing the second NMOS at L = 8, where its threshold is lower, brings that to about 9 percent,
  at the cost of a small resistor drop (about 50 mV) and 8.7 percent mismatch sigma.
- VREF sat 6.8 mV low because the two divider switches had unequal on-resistance. Resized, it is
  within 0.5 mV.
- With the default trapezoidal integration the bench's load currents rang from sample to sample
  after the PD edge and read 8 to 18 us of start-up. The bench uses gear integration.
