# Constant-gm bias, lvt cascodes and VREF at 0.55 AVDD

The first bias held its current within about 10 percent over the corners, but the main pair runs
in weak inversion, where gm is the current over n times the thermal voltage. The phase-2
unity-gain frequency therefore fell with temperature and with the resistor corner, from 7.1 MHz at
ss_rlow (-40 C) to 2.01 MHz at ff_rhigh (125 C), against the 2 MHz limit.

## Change to the bias

The beta-multiplier core is now a pair of nfet_01v8_lvt devices at L = 4 um and the main pair's
current density (W = 40 and 160 um, K = 4), with a 22 kOhm res_high_po in the source of the wide
one. In weak inversion this loop sets gm of the core device to ln(K)/R, and every lvt device at the
same length and density takes the same gm per unit of current, so the main pair's gm follows 1/R
alone. vbn is no longer the core's diode: a pfet_01v8 unit copies the core current into an
nfet_01v8 W = 2, L = 2 um diode, so that every sink keeps the reference unit it already repeats.
The current is now proportional to absolute temperature over R, which the output stage and the
null amplifier follow.

## Changes for headroom

At ss, 1.62 V and -40 C a pfet_01v8 has a threshold near 1.17 V, so its cascode gate had to sit
76 mV above AVSS. The null amplifier's PMOS cascodes are now pfet_01v8_lvt at W = 48, L = 8 um
(the lvt PMOS reaches the pfet_01v8's intrinsic gain only at long channel), and vbpc comes from a
pfet_01v8_lvt diode of the same length (W = 16, L = 8 um) with 330 kOhm above it.

The null aux pair's tail sat in triode because the aux gates sit on VREF and the aux pair, sized
for its linear range, needs 0.74 V of gate-source voltage when cold. VREF is now 0.55 AVDD (a
90 and 110 kOhm divider, 50 kOhm Thevenin), and the aux tail is two units in series (1 uA), which
lowers that voltage by about 60 mV. The null storage, the main storage, both aux pairs and the
reset switches all sit at VREF, so nothing else moves with it.

## Figures after the change

From `signoff sim signoff/narcaz.toml BENCH --corner C` on the schematics, nominal sample:

| Corner | loop2 ugf (MHz, 125 C where the corner is hot) | pm phase 2 (deg) | A_null (dB) | least headroom (mV) |
|---|---|---|---|---|
| tt | 3.64 at 125 C, 3.94 at 27 C | 72.9 | 88.1 | 170.6 |
| ss | 3.18 at 125 C | 80.4 | 87.8 | |
| ff | 4.20 | 64.3 | 86.4 | |
| ss_rlow | 4.58 at 125 C, 5.45 at -40 C | 65.3 | 86.8 | 68.9 |
| ff_rhigh | 2.90 | 79.3 | 88.1 | 125.6 |

The active current at tt is 184.4 uA (`supply`), and the power-down current at ff is 41.8 nA
(`pd`). The offset at tt over 20 runs lies within -1.9 to 2.7 uV (`offset`), and the wake time at
ss is 59.0 us over 8 samples (`wake`).

## Failures met on the way

- With pfet_01v8_lvt cascodes at L = 1 and then L = 2 um, A_null fell to 69 to 79 dB. The gm/ID
  tables give that device a gm/gds of 53 at L = 1 and 129 at L = 2 um, against 361 and 522 for
  pfet_01v8. L = 8 um gives about 500.
- A longer null input pair (L = 8 um) did not raise A_null, because nfet_01v8_lvt's gm/gds stops
  near 170 beyond L = 4 um in these models. The pair stays at L = 4 um.
- VREF at 0.6 AVDD freed the aux tail but left the PMOS cascode 0.26 V across it at ff, where its
  gm/gds fell to 79. 0.55 AVDD with the halved aux tail leaves both in saturation.
