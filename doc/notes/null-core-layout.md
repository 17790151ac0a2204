# Null core layout

null_core is drawn by layout/null_core.py with gdstk, and `make layout` writes
build/gds/null_core.gds. The script reads every device's type, W, L and nf from
spice/null_core.spice when it runs, flattens the helper subcircuits, and draws each device once.
It stops with exit 1 if a schematic device has no place in the floorplan, if a placed device is
not in the schematic, if a finger is narrower than 0.42 um, if a port has no label, or if a
device no longer fits the floorplan (the message names the device and what it runs into).

![null_core layout](../null_core_layout.png)

The plot is drawn by `make layout-plot` from the layout of commit 24abcef.

## Floorplan

The cell is 189.4 by 287.5 um (190.2 by 294.0 um at 24abcef, before the fold reference took two
fingers and the NP switches narrowed to W = 1.5 um). From the bottom, it holds the input pairs,
the fold row and the mirror sinks (0 to 85 um), the cascode band (85 to 112 um), the row of low-voltage cascodes
(112 to 123 um), the switch row (123 to 146 um), the storage rows and, from 156 um up, the four
capacitors.

The main pair stands in the lower right, with the aux pair below it and the tail row between
them. Each pair sits in its own p+ ring. Each row of a pair is one diffusion, A B B A ... in the
upper row and B A A B ... in the lower row, so that every drain strip is shared by two fingers of
one device, as the schematic's drain areas assume. The 25 um fingers of the main pair reach
further from the ring than the 15 um latch-up distance, so each row is broken into four runs of
15 fingers by three substrate taps, placed symmetrically about the centroid. An L-matched dummy
stands at each row end. The sources of both rows meet on one track in the channel between the
rows, and the tail leaves from the centre of that track. The tail row holds the main tail in two
halves of 12 fingers about the centroid, the aux tail between them and, at its left end, the
sink that feeds the fold reference. The aux pair, with its 20 um long fingers and dummies, is
126 um wide and ends under the right edge of the main pair. Where an aux pair is wider than the
room allows, the script lets it stick out on the right and jogs its drains in the tail row.

The fold row stands left of the main pair, under the cascodes of the mirror and no columns. It
holds the two fold sources and their reference in common centroid, in two rows of two-finger
islands with the drain in the middle (P N R N P over N P R P N, with R a finger of the
reference; at 24abcef the reference had one finger and the lower row a dummy on avdd in its
place). The lower row stands 0.6 um to the right, so that the strips of the two rows never
meet in the shared channel. n-taps stand between all islands, since a 24 um finger is out of reach
of the strips above and below. The fold_p and fold_n tracks of the channel run straight on into
the main pair's drains on its left. The cascodes drop onto them from above, and the aux drains
reach the main pair's drain exits on its right. The three fold resistors stand in a column left of
the fold row, the fold sources' resistors in one segment each and the reference's in two.

The mirror sinks are a two-by-two common centroid at the lower left, below the fold row, with
their resistors beside them. Their gates, sink_p and sink_n leave on risers at the left edge,
beside the avss spine, up to the row of low-voltage cascodes.

The matched nodes are drawn as columns at the capacitor pitches: no, twin_n one xcn pitch (xcn
plus 6 um) to the right, and twin_m one xcm pitch (xcm plus 1 um) to the right of no. The mirror
column stands left of no. Each column repeats one template: a met2 trunk from the switch
terminals down through the row of low-voltage cascodes (xmcn, xdcn_n or xdcm_n) to the drains of
the PMOS cascode (xcasn, xdcn_p or xdcm_p), and a met2 stub at the top of the cascode to the
resistor head. The stub is drawn on no as well, without a resistor. Each cascode is two stacked
units of four 12 um fingers, between n-tap strips above and below. The twin resistors (167 kOhm
at tt, 27 C) are eight segments of 18.75 um beside each twin cascode. Every track of the row of low-voltage
cascodes either crosses all three trunks or none.

The switch row holds, in each column, the two switches of that node at the same slots, and the
reset switches of the storage nodes. The drivers sit right of xpdn in the order ph2, ph1, pd,
clear, hold, and the output of the pd inverter drops between the no and twin_n columns to xpdf,
which stands right of the no cascode and holds vbpf at avdd. The input switches stand right of
the twin_m column, beside the main pair's np and inn risers. The gate tracks run the full width of
the row on both sides, so every trunk crosses the same tracks. An avss track lies over the top
track (pd), and the pd port rises over the gate of xpdn, midway between its vcn and vcnr risers.

Above the switch row, the storage routes rise in met2 to met3 rows, and from there to the
capacitors in met4. The rows are, from the bottom: the storage jumps of vcn and vcnr, vref, the
jumps of vcm and vcmr, the link of xpdn, an avss row, the link of xpdm (vcm), an avss row, the
vcnr row from the aux pair, an avss row, the naux row and an avss row. Because the column pitches
equal the capacitor pitches, the route of each twin is the route of its storage node moved
sideways. The four capacitors are single capm rectangles of the schematic's W and L, xcm and xcmr
in the upper row, xcn and xcnr in the lower row under xcm, all in one orientation. The vcm leg
passes between xcn and xcnr, and the vcmr leg right of xcnr.

The link from vcn to the aux gate naux is drawn in the cell as the mirror image of the vcnr riser.
Both gate tracks of the aux pair leave on the right, and the vcnr and naux risers rise on met2 in
the riser channel right of the main pair, with an avss riser between them and one on the far side
of each, from the aux pair to the storage rows. The vcnr riser turns left on its met3 row into the
vcnr leg. The naux riser goes on to a met3 row of its own, turns left and ends on a met4 pad
1.5 um right of the vcn leg. The naux and vcn pins are labelled side by side there, so the level
above joins them with a met4 jumper of 0.5 um. The cell keeps vcn and naux as separate ports,
since narcaz_analog joins them and loop1 puts its probe between them.

## Sizes and placement

No size is written in the script. Every position follows from the device sizes and from the
tables of clearances at the top of the script (GAP, SLOT and SWITCH_ROW), so a resize of the
schematic redraws the cell. The capacitor sizes set the column pitches, and the column of no
stands as far left as the capacitor frame allows. The fold row's width sets where the main pair
starts, and the pair's own width sets the riser channel. Rows are stacked from the heights of the
rows below. Resistors are drawn in as few series segments as the room allows, because every
segment brings a head resistance of its own (about 1 um of body in the kit's model), which the
schematic counts once per resistor.

A trial resize, tests/cases/null_core_resized.spice (pair W = 80, L = 4, nf = 16, a long aux pair
of W = 4, L = 24, nf = 8, fold sources W = 128, L = 8, nf = 8, two-finger cascode units of
W = 48, L = 6, sinks W = 24, L = 6, NP switches of W = 3, xcn 39 and xcm 70 um), draws a cell of
294.8 by 243.0 um with no taps inside the main pair and the aux pair standing out on the right.
It is clean in Magic's and KLayout's DRC and matches in LVS, by
`signoff run build/trial/null_core.toml --only drc,lvs` on a configuration that points at the
trial netlist (commit 24abcef). tests/test_layout.py draws both netlists and checks the placement,
and refuses a fold row too narrow for its cascodes, cascode units too tall for their n-taps and a
finger under the minimum. The trial sizes are made up, so they say nothing about noise, headroom
or the area budget.

## Ports

| Port | Layer | Label at (um) |
|---|---|---|
| avss | met2 | 0.4, 0.7, left spine |
| avdd | met2 | 189.9, 125.8, right spine |
| inp | met2 | 177.8, 145.3 |
| inn | met2 | 184.8, 131.3 |
| vref | met3 | 3.5, 124.0 |
| ph1 | met2 | 74.4, 145.3 |
| ph2 | met2 | 68.4, 145.3 |
| clear | met2 | 83.4, 145.3 |
| hold | met2 | 86.4, 145.3 |
| pd | met2 | 64.6, 145.3 |
| vcm | met4 | 50.1, 153.1 |
| vcmr | met4 | 141.1, 153.1 |
| vcn | met4 | 26.1, 154.1 |
| naux | met4 | 27.6, 154.1, pad beside vcn |
| vbnt | met1 | 94.1, 15.2 |
| vbnc | met1 | 3.5, 112.8 |
| vbpc | met1 | 9.5, 110.5 |

## Figures

The figures below are from commit 24abcef. signoff gives null_core.area_um2 = 55,912, against
the budget of about 200 by 250 um (50,000 um2). The capacitor block, with its bottom plates and
the avss frame, is 186 by 138 um, because the 16.2 pF Cm pair alone is 181 um wide. Only half of
its lower row holds capacitors, since xcn and xcnr must stand around the vcm leg at the pitches of
the node columns, and the 92 by 44 um beside them stays empty. The lower floorplan takes 85 um
of the height, set by the 62 um of the main pair over the tail row and the aux pair.

The wiring bench prints the capacitance of the matched nodes and of the null storage pair, and the
coupling of the storage pair to the clocked pins. vcn is taken together with naux, since the level
above joins them. The figures are geometry alone and equal at every corner:

    signoff sim signoff/narcaz.toml wiring

which runs `scripts/measure.py wiring` on the extracted core with
`--nets no twin_n twin_m --storage vcn+naux vcnr --to ph1 ph2 clear hold`.

| Net | Total (fF) | ph1 (fF) | ph2 (fF) | clear (fF) | hold (fF) |
|---|---|---|---|---|---|
| no | 22.07 | | | | |
| twin_n | 22.50 | | | | |
| twin_m | 22.43 | | | | |
| vcn with naux | 271.89 | 0.000 | 0.003 | 0.303 | 0.268 |
| vcnr | 272.01 | 0.015 | 0.002 | 0.292 | 0.240 |

The three matched nodes agree within 0.43 fF. The twins carry the head segment of their resistor,
which no does not. vcn with its link and vcnr differ by 0.12 fF in all.

The storage nodes must see the same coupling to every switching net, because the null step is
the difference of what couples onto vcn and vcnr as PH1 falls. From the same netlist, written by
`signoff extract signoff/null_core.toml null_core`, with

    python3 scripts/measure.py coupling build/extracted/null_core.spice --cell null_core --nets vcn naux --to NET...

and the same with `--nets vcnr`, `--nets vcm` and `--nets vcmr`. Every difference must stay
under 0.03 fF, about 15 uV of step on xcn for a full swing.

| Net | vcn + naux (fF) | vcnr (fF) | vcm (fF) | vcmr (fF) |
|---|---|---|---|---|
| ph1 | 0.000 | 0.015 | 0.000 | 0.000 |
| ph1_buf | 0.264 | 0.254 | 0.192 | 0.187 |
| ph1_bar | 0.010 | 0.011 | 0.000 | 0.000 |
| ph2 | 0.003 | 0.002 | 0.000 | 0.000 |
| ph2_buf | 0.228 | 0.205 | 0.248 | 0.243 |
| ph2_bar | 0.227 | 0.221 | 0.202 | 0.197 |
| clear | 0.303 | 0.292 | 0.196 | 0.187 |
| clear_bar | 0.033 | 0.034 | 0.000 | 0.000 |
| hold | 0.268 | 0.240 | 0.261 | 0.266 |
| hold_bar | 0.000 | 0.005 | 0.033 | 0.033 |
| pd | 0.401 | 0.373 | 0.251 | 0.252 |
| vref | 3.989 | 4.023 | 1.197 | 1.637 |
| no, twin_n, twin_m | 0.217 (no) | 0.217 (twin_n) | 0.185 (no) | 0.185 (twin_m) |

The largest differences to a switching net are 0.028 fF on hold and on pd, both between vcn and
vcnr. The no column holds xrm, with its hold gate, at a slot that is empty in the twin_n column,
and the pd port rises nearer the vcn riser of xpdn than the vcnr one. VREF jumps by about 2 mV at each switch edge
(doc/notes/model.md), so the 0.44 fF between vcm and vcmr to vref is about 0.05 uV on Cm. Across
the aux pair the cross terms must match within 0.3 fF: naux to fold_p is 0.23 fF against 0.15 fF
from vcnr to fold_n, and naux to fold_n is 0.39 fF against 0.40 fF from vcnr to fold_p. vcnr and
naux are coupled by 3.07 fF.

The benches below ran on the extracted core (signoff simulates the drawn null_core and the
schematics of bias and main_amp), one corner at a time:

| Command | Figures |
|---|---|
| `signoff sim signoff/narcaz.toml noise --corner tt` | noise_phase1 46.35, noise_phase2 31.62 nV/rtHz |
| `signoff sim signoff/narcaz.toml loop1 --corner ff -j 2` | pm_null_deg 71.92 (71.91 at 1.62 V), pm_deg 63.51, a_null 89.50 dB (81.28 at 1.62 V), ugf_null 0.244 MHz |
| `signoff sim signoff/narcaz.toml loop2 --corner ff -j 2` | pm_deg 62.81 (62.41 at 1.62 V), ugf 3.77 MHz (3.51 at 1.62 V), doublet 198 kHz |
| `signoff sim signoff/narcaz.toml offset --corner ff --samples 0 -j 2` | offset 0.004 uV, step_null 5.74 uV, step_main 13.86 uV |

On the schematic, noise_phase2 was 31.7 nV/rtHz at tt and pm_null_deg 71.9 deg at ff, and the
offset bench at ff without mismatch gave step_null 0.87 uV, step_main 7.60 uV and 0.017 uV of
offset (`signoff sim signoff/narcaz.toml offset --corner ff --samples 0 -j 2 --schematic`). Both
steps stay well inside the 60 uV of rows step_null and step_main.

A_null of null_core alone (`signoff run signoff/null_core.toml`, bench null_gain, extracted
netlist) is 91.01 dB at tt, 91.62 dB at ss and 88.34 dB at ff, against 91.09, 91.53 and
88.48 dB on the schematic (`signoff sim signoff/null_core.toml null_gain --corner C --schematic`).
The whole run ended in SIGNOFF PASS, with zero errors in Magic's full rules and in the kit's
KLayout deck, an LVS match of 72 devices and 17 ports, and the planted fault
(tests/faults/open_np_via.patch, the via1 between the input switches' np node and the np riser
left out) caught by lvs.

## Failures met

- Magic reported mcon.2 on every source and drain strap, because the mcons repeated the licon
  pitch of 0.34 um (0.17 um apart against 0.19 um). The straps place their mcons at 0.36 um.
- Magic reported capm.11 where the met3 tabs that join the bottom plates to avss met the plates,
  since a tab within 1.34 um of capm counts as unrelated metal3 unless it is part of the
  surround. The bottom plates run 1.4 um past capm, and the tabs join them outside that.
- The first LVS run of this drawing split fold_p and fold_n, because the aux pair's drain risers
  ended at the aux pair. They now rise to the main pair's drain exits.
- Where the strips under the cascodes overlapped the fold row's upper strip, their licons and
  mcons stood closer than licon.2 and mcon.2 allow. A column's strip now starts 0.8 um beyond
  the fold row's. Tap contacts at positions off the 5 nm grid were 0.165 um wide (licon.1) at some
  trial sizes, and are now snapped.
- Resistors drawn side by side each brought their own npc and psdm, 0.26 um apart against
  0.27 um (npc.2) and 0.38 um (psdm.1). A bank of resistors now has one implant.
- The fold row's n-well came within 1.27 um of the twin_n column's (nwell.2a). One band of n-well
  now runs along the strips under all cascode columns.
- The first drawing put the fold resistors in 2, 2 and 16 segments of 6 um at the lower left.
  Each segment brings a head of about 1 um of body, so the reference's resistor rose 15 percent
  against 8 percent for the fold sources, the fold current rose, and at ff the extracted core's
  mirror node stood 38 mV above the schematic's and A_null was 86.55 dB against 88.48 dB.
  Shortening the segments was refused by LVS, which compares the lengths. The fold resistors now
  stand beside the fold row in one, one and two segments, which brings A_null to 88.34 dB.
- The vcnr row ran 77 um beside the long vcm link of xpdm, so vcnr took 11.4 fF of vcm against
  4.3 fF on vcn with naux, and the two differed by 12.7 fF in all. The vcnr and naux rows now run
  between avss rows, and the naux riser has an avss riser on its far side, like vcnr, instead of
  the avdd spine at 0.7 um.
- With the vref row over the vcm link, vcm took 8.70 fF of vref against 0.52 fF on vcmr. The vref
  row now lies between the two storage-jump rows and runs under the whole of them, and an avss row
  separates it from the vcm link, which leaves 1.20 against 1.64 fF.
- With the two-finger islands of the previous drawing, every finger of the main pair had a drain
  strip of its own, about twice the schematic's drain area on fold_p and fold_n. The rows of shared
  diffusion restore it.

The entries below were met on the previous drawing (commit a31a2cd). Their fixes are kept, in
the form that the Floorplan section gives where the form has changed.

- Magic reported LU.2 and LU.3 in the switch row, the middle of the cascodes and the mirror row,
  which were more than 15 um from a tap. Tap pads now stand between the switch slots, n-tap
  strips beside each cascode (in this drawing above and below it), and p-taps beside the
  low-voltage cascodes.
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
  (doc/notes/model.md). The naux row then sat one pitch higher, which left 0.5 fF of difference;
  in this drawing it runs between avss rows.

## Not done

The cell is about 12 percent over the area budget and taller than it is wide, for the reasons
given under Figures. Antenna rules were not run. The benches on the extracted core were run at the
corners in the table only, without mismatch except where loop1 draws its own samples. The ph1,
ph2, clear and hold ports end under the storage rows, so a route that leaves them upwards at the
level above will cross the storage rows, and that coupling is not in these figures. The trial
resize keeps the topology of today's schematic; a schematic with another topology (stacked fold
sources, tail units, a port vbp) is refused.
