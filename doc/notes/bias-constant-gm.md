# Constant-gm bias, lvt cascodes, tail line and VREF at 0.57 AVDD

The first bias held its current within about 10 percent over the corners, but the main pair runs
in weak inversion, where gm is the current over n times the thermal voltage. The phase-2
unity-gain frequency therefore fell with temperature and with the resistor corner, from 7.1 MHz at
ss_rlow (-40 C) to 2.01 MHz at ff_rhigh (125 C), against the 2 MHz limit.

## Bias

The beta-multiplier core is a pair of nfet_01v8_lvt devices at L = 4 um and the main pair's
current density (W = 40 and 160 um, K = 4), with 22 kOhm of res_high_po in the source of the wide
one. In weak inversion this loop sets gm of the core device near ln(K)/(nR), and every lvt device
at the same length and density takes the same gm per unit of current, so the main pair's gm
follows 1/R. The current is proportional to absolute temperature over R, and every block follows
it.

| Line | Reference | Used by |
|---|---|---|
| vbp | pfet_01v8 W = 4, L = 2 um diode at 2 uA | fold sources, mirror copies in bias |
| vbn | nfet_01v8 W = 2, L = 2 um diode at 2 uA, a copy of the core current | main tail, main aux tail, output sink, vbpc sink, start-up sense |
| vbnt | four nfet_01v8 W = 2, L = 2 um diodes in parallel at 2 uA | the null amplifier's tails |
| vbnc | nfet_01v8 W = 1, L = 1 um diode on 320 kOhm at 1 uA | null mirror cascodes |
| vbpc | pfet_01v8_lvt W = 32, L = 8 um diode under 135 kOhm at 2 uA | null PMOS cascodes |
| vref | 86 and 114 kOhm divider, 0.57 AVDD, 49 kOhm Thevenin | all four storage nodes and both aux pairs |

The bias and VREF draw about 20 uA at tt, against the 15 uA of the first budget, and the whole
analog current is 187.1 uA against the 220 uA limit.

## Null amplifier

| Devices | Size | Reason |
|---|---|---|
| input pair | nfet_01v8_lvt W = 18, L = 4 um, four fingers | low gate-source voltage, so the tail saturates at the low end of the input range |
| tail | 16 units on vbnt, 8 uA | vdsat about 0.1 V when hot |
| aux pair | nfet_01v8_lvt W = 2, L = 16 um, four 0.5 um fingers | linear range, and fingers the model bins |
| aux tail | 2 units on vbnt, 1 uA | the aux gate-source voltage leaves the tail saturated at VREF |
| fold sources | 6 stacks of two pfet_01v8 units a side | output resistance of the fold node when hot |
| PMOS cascodes | pfet_01v8_lvt W = 48, L = 8 um | a pfet_01v8 cascode gate would sit at AVSS when cold |
| mirror cascodes | nfet_01v8 W = 6, L = 2 um | gain |

## Figures

The whole sign-off run of this state on the schematics (`signoff run signoff/narcaz.toml
--only faults`, whose clean copy runs every row at the five corners, commit 0c57c48) met every
row that is built:

| Row | Worst | Where |
|---|---|---|
| ugf_phase2 | 3.14 MHz | ss, 125 C |
| ugf_crossings | 2.86 MHz | ff_rhigh |
| pm_phase1, pm_phase2 | 63.7, 64.5 deg | ff |
| pm_null_phase1 | 83.5 deg | ff |
| a_null | 90.7 dB | ff |
| headroom_phase1, headroom_phase2 | 69.0 mV | ss_rlow |
| offset, 60 samples | 2.67 uV | ff, 1.62 V |
| offset_crossings, 20 samples | 1.42 uV | ss_rlow |
| wake, 8 samples | 59.0 us | ss |
| active_current | 187.1 uA | tt |
| pd_current | 42.1 nA | ff |
| startup | 1.33 us | ss |

The crossings outside CI are in doc/notes/crossings.md.

## Failures met on the way

- With pfet_01v8_lvt cascodes at L = 1 and then L = 2 um, A_null fell to 69 to 79 dB. The gm/ID
  tables give that device a gm/gds of 53 at L = 1 and 129 at L = 2 um, against 361 and 522 for
  pfet_01v8. L = 8 um gives about 500.
- A longer null input pair (L = 8 um) did not raise A_null, because nfet_01v8_lvt's gm/gds stops
  near 170 beyond L = 4 um in these models.
- VREF at 0.6 AVDD freed the aux tail but left the PMOS cascode 0.26 V across it at ff, where its
  gm/gds fell to 79.
- At ff, 1.62 V, 125 C A_null was 77 to 79 dB whatever the split of the PMOS headroom, because
  three single fold units gave the fold node 0.75 uS. Stacks of two units at the same current
  and L = 2 um mirror cascodes bring it to 81.5 dB there.
- Once the headroom bench ran at both ends of the input range, the null input tail was in triode
  at 0.71 V input at every corner with a 1.62 V supply (-46 mV at ss, 125 C, low R). The vbnt line
  and the wider input pair bring the least margin to 69 mV.
- The bias bench loaded vbpc with a small pfet_01v8, which hid the slow slew of the 2 pF of lvt
  cascode gates; the bench now loads each line with the gate area that it drives.
