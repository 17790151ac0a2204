# PMOS threshold and leakage set the main amplifier's device types

The gm/ID tables (`make gmid`, build/gmid) give pfet_01v8 a threshold near 1.0 V at tt and 27 C,
rising when cold. A pfet_01v8 mirror load would sit the first-stage output about 1.25 V below
AVDD at ss, 1.62 V and -40 C, which leaves the nfet_01v8_lvt main pair almost no drain-source
voltage.

Fix: the first-stage mirror and the output transistor are pfet_01v8_lvt, at one current density,
so that the systematic offset stays small.

That choice brought its own failure. An off pfet_01v8_lvt at ff, 1.98 V and 125 C leaks about
66 nA per um of width at L = 0.5 um and 1.8 nA per um at L = 2 um (op point of one device with
VGS = 0, from a plain ngspice run at that corner), so the output transistor alone would draw
microamperes in power-down against the 500 nA limit. A pfet_01v8 or pfet_01v8_hvt leaks picoamperes
there.

Fix: the output stage's source reaches AVDD through a wide pfet_01v8_hvt switch, gated by PD,
which drops a few millivolts at 120 uA in normal operation.
