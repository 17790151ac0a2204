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
and the tail leaves from the centre of that track. In the aux pair an avss track lines each row
on the channel side, so both gates face avss and not the nearer drain track. The aux pair leaves
on the right, with its fold risers, an avss riser and then the vcnr riser, which rises to the
storage rows. Between the two rings is the tail row, with the aux tail units in the middle under
both centroids and the main tail units split on either side.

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
inverters of the drivers fill the gaps. The drivers sit right of xpdn in the order ph2, ph1,
clear, hold. The gate tracks run the full width of the row on both sides, so every trunk crosses
the same tracks. An avss track lies over the top track (pd), and the pd port rises over the gate
of xpdn, midway between its vcn and vcnr risers. Avss risers stand between the vcnr riser of
xpdn and the drivers, and between the track ends and the vcnr riser of the aux pair. The storage
routes rise in met2 to met3 rows 1.4 um above the avss track and go up to the capacitors in met4.
Because the column pitches equal the capacitor pitches, the route of each twin is the route of
its storage node moved sideways. The vcm and vcmr routes pass between and beside xcn and xcnr to
reach the upper row. The four capacitors are single capm squares of the schematic's size, xcmr
and xcm in the upper row, xcn and xcnr in the lower row, all in one orientation.

## Ports

| Port | Layer | Label at (um) |
|---|---|---|
| avss | met2 | 0.4, 0.7, left spine |
| avdd | met2 | 128.5, 88.5, right spine |
| inp | met2 | 44.1, 101.0 |
| inn | met2 | 51.2, 90.9 |
| vref | met3 | 3.5, 86.7 |
| ph1 | met2 | 94.2, 101.0 |
| ph2 | met2 | 88.2, 101.0 |
| clear | met2 | 100.2, 101.0 |
| hold | met2 | 103.2, 101.0 |
| pd | met2 | 84.4, 101.0 |
| vcm | met4 | 69.8, 106.4 |
| vcmr | met4 | 18.8, 106.4 |
| vcn | met4 | 47.3, 106.4 |
| naux | met2 | 127.8, 2.4 |
| vbnt | met1 | 1.7, 14.2 |
| vbp | met1 | 126.6, 51.4 |
| vbnc | met1 | 1.5, 40.5 |
| vbpc | met1 | 13.5, 85.2 |

## Figures

The cell is 128.8 by 203.4 um. signoff gives null_core.area_um2 = 26187, against a budget of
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
| twin_n | 15.11 | avdd 9.74, avss 3.67, vref 0.49, fold_p 0.24 |
| twin_m | 14.97 | avdd 9.87, avss 3.90, vref 0.40, vcmr 0.19 |

The three agree within 0.36 fF. The share to vbpc on no and to avdd on the twins is the same
cascode geometry, whose gate is vbpc on xcasn and avdd on the dummies. The largest part, 6.6 fF
on no, lies between the cascode's 24 um drain straps and its gate. The total is about three
times the 5 fF wire estimate that the first cut of the schematic carried.

The storage nodes must see the same coupling to every switching net, because the null step is
the difference of what couples onto vcn and vcnr as PH1 falls. vcn and naux count as one node,
since the level above joins them. The figures come from the same netlist with

    python3 scripts/measure.py coupling build/extracted/null_core.spice --cell null_core --nets vcn naux --to NET...

and the same with `--nets vcnr`, `--nets vcm` and `--nets vcmr`. Every difference must stay
under 0.03 fF, about 17 uV of step on xcn for a full swing.

| Net | vcn + naux (fF) | vcnr (fF) | vcm (fF) | vcmr (fF) |
|---|---|---|---|---|
| ph1 | 0.000 | 0.007 | 0.000 | 0.000 |
| ph1_buf | 0.237 | 0.229 | 0.197 | 0.191 |
| ph1_bar | 0.010 | 0.013 | 0.000 | 0.000 |
| ph2 | 0.003 | 0.004 | 0.000 | 0.000 |
| ph2_buf | 0.222 | 0.210 | 0.228 | 0.221 |
| ph2_bar | 0.227 | 0.225 | 0.209 | 0.203 |
| clear | 0.274 | 0.270 | 0.202 | 0.194 |
| clear_bar | 0.033 | 0.035 | 0.000 | 0.000 |
| hold | 0.261 | 0.247 | 0.243 | 0.243 |
| hold_bar | 0.000 | 0.006 | 0.033 | 0.033 |
| pd | 0.375 | 0.354 | 0.242 | 0.240 |
| no, twin_n, twin_m | 0.217 (no) | 0.217 (twin_n) | 0.185 (no) | 0.185 (twin_m) |

The largest difference is 0.021 fF, on pd. Across the aux pair the cross terms must match within
0.3 fF. naux to fold_p is 0.28 fF against 0.13 fF from vcnr to fold_n, and naux to fold_n is 0.26
fF against 0.27 fF from vcnr to fold_p.

The whole-circuit offset bench runs on the extracted core with

    signoff sim signoff/narcaz.toml offset --corner C --samples 0

and on the schematic with `--schematic` added. The earlier layout is the one before the storage
couplings were balanced, as told in the last four entries under Failures met.

| Corner | Netlist | step_null (uV) | step_main (uV) | offset (uV) |
|---|---|---|---|---|
| tt | extracted | 0.25 | 6.92 | 0.46 |
| tt | earlier layout | 119.42 | 6.31 | -7.53 |
| tt | schematic | 3.01 | 3.82 | 0.03 |
| ss | extracted | -1.39 | 4.09 | 0.48 |
| ss | earlier layout | 95.84 | 3.66 | -6.20 |
| ss | schematic | 1.45 | 1.42 | -0.04 |
| ff | extracted | 0.95 | 10.02 | 0.48 |
| ff | earlier layout | 146.62 | 9.20 | -9.06 |
| ff | schematic | 2.38 | 5.60 | 0.04 |

Both steps stay well inside the 60 uV of rows step_null and step_main at every corner.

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
- The offset bench on the extracted core gave step_null = 119 uV at tt (row step_null allows
  60 uV) and an offset of -7.5 uV. vcnr had 0.25 fF to ph1 against 0.01 fF on vcn, because the
  vcnr riser of xpdn ran 1.3 um beside the ph1 input stub. For the 1.8 V edge of ph1 that is
  about 140 uV on xcn. An avss riser now stands between that riser and the drivers, and the
  drivers moved 1.5 um right.
- In the same netlist pd differed by 0.064 fF between vcn and vcnr and by 0.034 fF between vcm
  and vcmr. The m3 storage rows reach the top tracks within Magic's 8 um side halo, and rows of
  unequal length lay over them. The pd port also stood 1.6 um from the vcn riser of xpdn. An avss
  track now covers pd, the storage rows sit 1 um higher, and the pd port rises over the gate of
  xpdn. A grounded met2 band between the tracks and the rows was tried and changed nothing in
  Magic's figures, so it was not kept.
- naux had 5.4 fF to fold_p against 0.8 fF from vcnr to fold_n. The aux gate tracks nearest the
  rows (naux) faced the fold_p channel tracks across the rows, and both gates' poly ends faced
  fold_p. The avss channel tracks of the aux pair bring this to 0.28 fF, and the avss riser
  beside the fold risers brings vcnr to fold_n to 0.13 fF.
- With the ph1 driver next to xpdn, vcnr took 8 aF more of ph1_bar than vcn, and step_null was
  -5.5 uV at tt. The ph2 driver now sits there instead.

## Not done

The cell is about 16 percent over its area budget and taller than it is wide. Antenna rules were
not run. The offset bench on the extracted core was run without mismatch and at tt, ss and ff
only. The ph1, ph2, clear and hold ports end under the vcnr storage rows, so a route that leaves
them upwards will cross vcnr, and that coupling is not in these figures.
