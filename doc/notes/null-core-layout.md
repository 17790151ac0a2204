# Null core layout

null_core is drawn by layout/null_core.py with gdstk, and `make layout` writes
build/gds/null_core.gds. The script reads every device's type, W, L and nf from
spice/null_core.spice when it runs, flattens the helper subcircuits, and draws each device once.
It stops with exit 1 if a schematic device has no place in the floorplan, if a placed device is
not in the schematic, if a finger is narrower than 0.42 um, if a port has no label, or if a
device no longer fits the floorplan (the message names the device and the neighbour).

![null_core layout](../null_core_layout.png)

The plot is drawn by `make layout-plot` from the layout of commit a31a2cd.

## Sizes and placement

No size is written in the script. Every position follows from the device sizes and from one table
of clearances (GAP, SLOT and SWITCH_ROW at the top of the script), so a resize of the schematic
redraws the cell:

- The capacitor sizes set the column pitches (xcn plus 6 um, xcm plus 1 um). The twin_m column
  sits right of the vref riser and the xtwm segments, or further right where a wide xcm would
  push xcmr past the avss spine. The mirror column and the main pair follow it to the right.
- The input pairs grow to the right from their input risers, and the aux pair and the tail row stay
  centred under the main pair. The riser channel on the right (the aux pair's fold risers, the
  vcnr riser, an avss riser and the naux riser) lies right of whichever is widest of the aux ring,
  the main pair's fold risers, the tail row and the mirror row, and the avdd spine follows it.
- Rows are stacked from the heights of the rows below, so wider fingers move everything above.
- Every device may have several fingers. The NP switches keep one island per half, with their a
  and b strips joined on met1 in the switch row's channel. Strips of one net inside an island
  (drains of a multi-finger cascode, the middle node of a fold stack) are joined on met1.
- The sinks stand beside xmcp in the mirror row while they fit before xmcn, and otherwise take a
  row of their own below it, with its own sink and avss tracks and a tap at each end and between
  them.
- A fold stack of odd nf shares avdd with a stack of the other branch as today. A stack of even nf,
  or a shared island too wide for the room between the trunks, is an island of its own. Fold rows
  are added, each on its own n-tap strip, until each group's share fits between its trunks.

The refactor was checked polygon by polygon against the script before it: with today's schematic
it drew the same 13,777 polygons and 18 labels (commit f6dac63). A trial resize,
tests/cases/null_core_resized.spice (pair W = 80, L = 4, nf = 16, aux pair nf = 8, sinks W = 16,
L = 8, nf = 4, fold units W = 8, L = 4, nf = 2, cascodes W = 64, two-finger NP switches of W = 6,
xcm and xcmr 60 by 60 um), draws a cell of 194.8 by 250.4 um, with the sinks in their own row and
three fold rows. It and a second trial (three-finger fold units and LV cascodes, one-finger NP
switches of W = 3, a 39 by 45 um xcn) were clean in Magic's and KLayout's DRC and matched in LVS,
run by `signoff run CONFIG --only drc,lvs` on a configuration under build/ that pointed at the trial
netlist. tests/test_layout.py draws both netlists and checks the placement. The trial sizes are
made up, so they say nothing about noise, headroom or the area budget.

## Floorplan

From the bottom, the aux pair and the main pair each sit in their own p+ ring. Each pair is two
rows, ABAB over BABA, one finger per letter, with an L-matched dummy at each row end (all four
terminals on avss). The sources of both rows meet on one track in the channel between the rows,
and the tail leaves from the centre of that track. In the aux pair an avss track lines each row
on the channel side, so both gates face avss and not the nearer drain track. The aux pair leaves
on the right, with its fold risers, an avss riser, the vcnr riser, a second avss riser and the
naux riser. Between the two rings is the tail row, with the aux tail units in the middle under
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
reach the upper row. The four capacitors are single capm rectangles of the schematic's W and L,
xcmr and xcm in the upper row, xcn and xcnr in the lower row, all in one orientation.

The link from vcn to the aux gate naux is drawn in the cell as the mirror image of the vcnr riser.
Both gate tracks of the aux pair leave on the right, and the vcnr and naux risers rise side by
side on met2 with an avss riser between them, each 0.7 um from it, from the pair to the storage
rows. The vcnr riser turns left on the met3 row p3 into the vcnr leg. The naux riser goes on to a
met3 row of its own two pitches above the vref row, turns left and ends on a met4 pad 1.5 um right
of the vcn leg. The naux and vcn pins are labelled side by side there, so the level above joins
them with a met4 jumper of 0.5 um. The cell keeps vcn and naux as separate ports, since
narcaz_analog joins them and loop1 puts its probe between them.

## Ports

| Port | Layer | Label at (um) |
|---|---|---|
| avss | met2 | 0.4, 0.7, left spine |
| avdd | met2 | 129.2, 88.5, right spine |
| inp | met2 | 44.2, 101.0 |
| inn | met2 | 51.2, 90.9 |
| vref | met3 | 3.5, 86.7 |
| ph1 | met2 | 94.2, 101.0 |
| ph2 | met2 | 88.2, 101.0 |
| clear | met2 | 100.2, 101.0 |
| hold | met2 | 103.2, 101.0 |
| pd | met2 | 84.4, 101.0 |
| vcm | met4 | 69.8, 106.4 |
| vcmr | met4 | 18.8, 106.4 |
| vcn | met4 | 47.3, 108.2 |
| naux | met4 | 48.8, 108.2, pad beside vcn |
| vbnt | met1 | 1.7, 14.2 |
| vbp | met1 | 127.3, 51.4 |
| vbnc | met1 | 1.5, 40.5 |
| vbpc | met1 | 13.5, 85.2 |

## Figures

The figures below are from commit a31a2cd. The cell is 129.5 by 205.0 um, 0.7 um wider and
1.6 um taller than before the naux link. signoff gives null_core.area_um2 = 26540, against a
budget of about 22,500 um2 (the plan gives the resized core about 200 by 250 um). The capacitor
block, with its bottom plates and the avss frame around them, takes about 10,200 um2 of it, of
which 8,042 um2 is capm.

The wiring bench prints the capacitance of the matched nodes and of the null storage pair, and the
coupling of the storage pair to the clocked pins. vcn is taken together with naux, since the level
above joins them. The figures are geometry alone and equal at every corner:

    signoff sim signoff/narcaz.toml wiring

which runs `scripts/measure.py wiring` on the extracted core with
`--nets no twin_n twin_m --storage vcn+naux vcnr --to ph1 ph2 clear hold`.

| Net | Total (fF) | ph1 (fF) | ph2 (fF) | clear (fF) | hold (fF) |
|---|---|---|---|---|---|
| no | 14.76 | | | | |
| twin_n | 15.11 | | | | |
| twin_m | 14.97 | | | | |
| vcn with naux | 209.64 | 0.000 | 0.003 | 0.274 | 0.261 |
| vcnr | 210.37 | 0.007 | 0.004 | 0.270 | 0.247 |

The three matched nodes agree within 0.36 fF, as before the link. vcn with its link and vcnr differ
by 0.73 fF in all, where vcn without the link was 19 fF short of vcnr. The largest neighbours
besides avss are vcm 3.70, vref 3.67, avdd 3.22 and vcnr 3.17 fF for vcn with naux, and vref
3.16, naux 2.74, vcm 2.16 and avdd 1.70 fF for vcnr (the same netlist's capacitor lines, through
`signoff extract signoff/null_core.toml null_core`). The extra avdd on naux is the avdd spine
0.7 um from the naux riser. The share to vcm comes from the vcm leg between xcn and xcnr and
was there before the link. The clocked pins couple to the storage nodes only through the driver
stubs under the storage rows, by a few aF for ph1 and ph2, and the switching lines inside the cell
are in the next table.

The storage nodes must see the same coupling to every switching net, because the null step is
the difference of what couples onto vcn and vcnr as PH1 falls. From the same netlist with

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

The link moved none of these figures by more than 1 aF, and the largest difference is still
0.021 fF, on pd. Across the aux pair the cross terms must match within 0.3 fF. naux to fold_p is
0.28 fF against 0.13 fF from vcnr to fold_n, and naux to fold_n is 0.26 fF against 0.27 fF from
vcnr to fold_p. vcnr and naux are coupled by 2.74 fF, as before the link.

The whole-circuit offset bench runs on the extracted core with

    signoff sim signoff/narcaz.toml offset --corner C --samples 0

The earlier layout is the one before the storage couplings were balanced, as told in the entries
under Failures met. The schematic rows are from the schematic run of that time.

| Corner | Netlist | step_null (uV) | step_main (uV) | offset (uV) |
|---|---|---|---|---|
| tt | extracted, with the naux link | 0.75 | 6.77 | 0.40 |
| tt | extracted, before the link | 0.25 | 6.92 | 0.46 |
| tt | earlier layout | 119.42 | 6.31 | -7.53 |
| tt | schematic | 3.01 | 3.82 | 0.03 |
| ss | extracted, with the naux link | -0.79 | 4.06 | 0.40 |
| ss | extracted, before the link | -1.39 | 4.09 | 0.48 |
| ss | earlier layout | 95.84 | 3.66 | -6.20 |
| ss | schematic | 1.45 | 1.42 | -0.04 |
| ff | extracted, with the naux link | 1.28 | 9.71 | 0.45 |
| ff | extracted, before the link | 0.95 | 10.02 | 0.48 |
| ff | earlier layout | 146.62 | 9.20 | -9.06 |
| ff | schematic | 2.38 | 5.60 | 0.04 |

Both steps stay well inside the 60 uV of rows step_null and step_main at every corner.

A_null of null_core alone (`signoff run signoff/null_core.toml`, bench null_gain, extracted
netlist) is 91.78 dB at tt, 91.63 dB at ss and 90.67 dB at ff, as before the link, against
91.80, 91.65 and 90.68 dB on the schematic (`signoff sim signoff/null_core.toml null_gain
--corner C --schematic`). The whole run ended in SIGNOFF PASS, with zero errors in Magic's full
rules and in the kit's KLayout deck, an LVS match of 100 devices and 18 ports, and the planted fault
(tests/faults/open_np_via.patch, the via1 between the input switches' np node and the np riser
left out) caught by lvs.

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
- The avss riser between the vcnr and naux risers was first drawn under a name that the
  power-down section reused, so it stood at x = 85.6 beside the main pair's fold risers instead of
  between the two gate risers. DRC and LVS passed, since it touched only avss, but vcnr and naux
  were coupled by 6.5 fF against 2.7 fF before the link. The riser now has a name of its own,
  which brings the coupling back to 2.74 fF.
- With the naux row directly above the vref row, naux took 6.2 fF of vref, and vcn with its link
  took 3.6 fF more of vref than vcnr. VREF jumps by about 2 mV at each switch edge
  (doc/notes/model.md). The naux row now sits one pitch higher, which leaves 0.5 fF of difference.


## Not done

The cell is about 18 percent over the area budget of today's plan and taller than it is wide.
Antenna rules were not run. The offset bench on the extracted core was run without mismatch and at
tt, ss and ff only. The ph1, ph2, clear and hold ports end under the storage rows, so a route that
leaves them upwards at the level above will cross vcnr and the naux row, and that coupling is not
in these figures. The floorplan for the resized devices has been drawn only with trial sizes. The
drivers must still fit between the no and twin_n columns, so xcn cannot be narrower than 34.5 um
without moving them.
