# Null core layout

null_core is drawn by layout/null_core.py with gdstk, and `make layout` writes
build/gds/null_core.gds. The script reads every device's type, W, L and nf from
spice/null_core.spice when it runs, flattens the helper subcircuits, and draws each device once.
It stops with exit 1 if a schematic device has no place in the floorplan, if a placed device is
not in the schematic, if a finger is narrower than 0.42 um, or if a port has no label.

![null_core layout](../null_core_layout.png)

## Floorplan

From the bottom, the aux pair and the main pair each sit in their own p+ ring. Each pair is two
rows, ABAB over BABA, one finger per letter, with an L-matched dummy at each row end (all four
terminals on avss). The sources of both rows meet on one track in the channel between the rows,
and the tail leaves from the centre of that track. Between the two rings is the tail row, with
the aux tail units in the middle under both centroids and the main tail units split on either
side.

Above the main pair are the mirror row (the low-voltage cascodes and the two mirror sinks) and
the n-well, which holds the fold sources and the PMOS cascodes. The fold sources are stacks of a
drain-side and a source-side unit. A p stack and an n stack share avdd in each island, and the
islands alternate PN and NP. Each cascode is two stacked units of two 12 um fingers.

The matched nodes are drawn as columns. no sits in the middle, twin_n one capacitor pitch
(xcn plus 6 um) to the right and twin_m one pitch (xcm plus 1 um) to the left, and each column
repeats one template: a met2 trunk from the switch terminals down over the cascode drain (xcasn,
xdcn_p or xdcm_p) to the low-voltage cascode drain (xmcn, xdcn_n or xdcm_n), and a met2 stub at
the top of the cascode to the resistor head. The stub is drawn on no as well, without a
resistor. The 150 kOhm resistors are eight segments of 18.75 um beside each twin cascode, with
the head next to the trunk. The other node, mirror, has a column of its own between twin_m and
no.

The switch row holds, in each column, the two switches of that node at the same slots, and the
reset switches of the storage nodes. The input switches, the power-down shorts and the six
inverters of the drivers fill the gaps. The gate tracks run the full width of the row on both
sides, so every trunk crosses the same tracks. The storage routes rise in met2 to a met3 row
above the switch row and go up to the capacitors in met4. Because the column pitches equal the
capacitor pitches, the route of each twin is the route of its storage node moved sideways. The
vcm and vcmr routes pass between and beside xcn and xcnr to reach the upper row. The four
capacitors are single capm squares of the schematic's size, xcmr and xcm in the upper row, xcn
and xcnr in the lower row, all in one orientation.

## Ports

| Port | Layer | Label at (um) |
|---|---|---|
| avss | met2 | 0.4, 0.7, left spine |
| avdd | met2 | 128.5, 87.0, right spine |
| inp | met2 | 44.1, 99.5 |
| inn | met2 | 51.2, 89.5 |
| vref | met3 | 3.5, 85.2 |
| ph1 | met2 | 86.7, 99.5 |
| ph2 | met2 | 92.7, 99.5 |
| clear | met2 | 98.7, 99.5 |
| hold | met2 | 101.7, 99.5 |
| pd | met2 | 82.0, 99.5 |
| vcm | met4 | 69.8, 104.0 |
| vcmr | met4 | 18.8, 104.0 |
| vcn | met4 | 47.3, 104.0 |
| naux | met2 | 127.8, 2.4 |
| vbnt | met1 | 1.7, 12.8 |
| vbp | met1 | 126.6, 50.0 |
| vbnc | met1 | 1.5, 39.1 |
| vbpc | met1 | 13.5, 83.9 |

## Figures

The cell is 128.8 by 201.0 um. signoff gives null_core.area_um2 = 25878, against a budget of
about 22,500 um2. The capacitor block, with its bottom plates and the avss frame around them,
takes about 10,200 um2 of it, of which 8,042 um2 is capm.

The capacitance of the matched nodes is the sum of the parasitic capacitors on each net in the
extracted netlist, from

    signoff extract signoff/null_core.toml null_core
    python3 scripts/measure.py wiring build/extracted/null_core.spice --cell null_core --nets no twin_n twin_m

and the neighbours from the same netlist's capacitor lines.

| Net | Total (fF) | Largest neighbours (fF) |
|---|---|---|
| no | 14.76 | vbpc 6.63, avss 3.02, avdd 2.89, vbnc 0.54 |
| twin_n | 15.12 | avdd 9.74, avss 3.68, vref 0.49, fold_p 0.24 |
| twin_m | 14.97 | avdd 9.87, avss 3.90, vref 0.40, vcmr 0.19 |

The three agree within 0.36 fF. The share to vbpc on no and to avdd on the twins is the same
cascode geometry, whose gate is vbpc on xcasn and avdd on the dummies. The largest part, 6.6 fF
on no, lies between the cascode's 24 um drain straps and its gate. The total is about three
times the 5 fF wire estimate that the first cut of the schematic carried.

A_null of null_core alone (`signoff run signoff/null_core.toml`, bench null_gain, extracted
netlist) against the same bench on the schematic (`signoff sim signoff/null_core.toml null_gain
--corner C --schematic`):

| Corner | Extracted (dB) | Schematic (dB) |
|---|---|---|
| tt | 91.78 | 91.80 |
| ss | 91.63 | 91.65 |
| ff | 90.67 | 90.68 |

The whole run ended in SIGNOFF PASS, with zero errors in Magic's full rules and in the kit's
KLayout deck, an LVS match, and the planted fault (tests/faults/open_np_via.patch, the via1
between the input switches' np node and the np riser left out) caught by lvs.

## Failures met

- Magic reported mcon.2 on every source and drain strap, because the mcons repeated the licon
  pitch of 0.34 um (0.17 um apart against 0.19 um). The straps now place their mcons at 0.36 um.
- Magic reported capm.11 where the met3 tabs that join the bottom plates to avss met the plates,
  since a tab within 1.34 um of capm counts as unrelated metal3 unless it is part of the
  surround. The bottom plates now run 1.4 um past capm, and the tabs join them outside that.
- Magic reported LU.2 and LU.3 in the switch row, the middle of the cascodes and the mirror row,
  which were more than 15 um from a tap. Tap pads now stand between the switch slots, n-tap
  strips beside each cascode, and p-taps beside the low-voltage cascodes.
- After the cascode n-taps were added, Magic read them as p-taps (diff/tap.11, licon.7), because
  one psdm rectangle covered all four cascode columns. The cascode implants are now drawn per
  column, and the switch row implants per device.
- The first LVS run split fold_n, because its track started at the no column and the fold
  islands to its left were open. The track now spans the whole fold row.
- The schematic changed while the layout was drawn (vbnt, sixteen tail units, stacked fold
  sources). The tail row and the fold row are now built from the schematic's connectivity, not
  from device names.
- vcnr and naux were coupled by 15.3 fF along the 100 um gate tracks of the aux pair. A track on
  avss between the two gate tracks of each pair brings this to 2.8 fF.
- twin_n had 0.41 fF to fold_p, from the aux pair's fold risers 2.4 um from its trunk. The risers
  moved 2.3 um further out, which leaves 0.24 fF.

## Not done

The cell is about 15 percent over its area budget and taller than it is wide. The layout key in
signoff/narcaz.toml is not set, so the whole-circuit benches still simulate the schematic.
Antenna rules were not run.
