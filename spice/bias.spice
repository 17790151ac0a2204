.subckt bias avdd avss pd vbn vbnt vbp vbnc vbpc vref

* pd inverter
xm1 pdb pd avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only, minimum hvt
xm2 pdb pd avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only, minimum

* beta multiplier
* the core devices are nfet_01v8_lvt in weak inversion, as the main pair is, so that the pair's gm
* follows the 1/R of this loop over process and temperature. they are longer and denser than the
* pair (l = 4 against 1 um, 50 against 13 nA/um), so the tracking is close but not exact.
xm3 core_n core_n avss avss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 0.05 uA/um as in the main pair, gm/id 23
xm4 vbp core_n degen avss sky130_fd_pr__nfet_01v8_lvt w=160 l=4 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9 $ k = 4, weak inversion
xr1 degen avss avss sky130_fd_pr__res_high_po_0p35 l=22 $ 22 kohm, n ut ln 4 across it at 2 uA
xm5 core_n vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/id 10.5, 2 uA
xm6 vbp vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/id 10.5, 2 uA sets 0.5 uA/um on vbp

* vbn reference, a copy of the core current into the nfet_01v8 unit that every sink repeats
xm25 vbn vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA unit
xm26 vbn vbn avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 14, 2 uA sets 1 uA/um on vbn

* vbnt reference for the null amplifier's tails, four units in parallel at 0.5 uA each, so that
* those tails saturate below the input pair at the low end of the input range when hot
xm28 vbnt vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA unit
xm29a vbnt vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, vdsat 0.1 V at ss and 125 C
xm29b vbnt vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, vdsat 0.1 V at ss and 125 C
xm29c vbnt vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, vdsat 0.1 V at ss and 125 C
xm29d vbnt vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, vdsat 0.1 V at ss and 125 C

* start-up
* the kick pull-up is gated by vbnc, so it turns itself off once the bias is up.
* xm10 pulls vbp to avss, not into vbn, because tying vbp to vbn parks the core at a low-current point at ss and -40 C.
xm7 kick_supply pd avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt, about 1 uA while kicking
xm8 kick vbnc kick_supply avdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hvt, below 1 nA at tt once vbnc is up
xm9 kick vbn avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/id 14, 1 uA against 0.15 uA of pull-up at ff
xm10 vbp kick avss avss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong inversion when kicking, tens of uA

* n cascode bias
* the 1 uA mirrors are two units in series, because narrower devices would copy a different current per um.
xm11 stack_p vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units of xm6 in series, gm/id 10.4, 1 uA
xm12 vbnc vbp stack_p avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units of xm6 in series, gm/id 10.4, 1 uA
xm13 vbnc vbnc drop_n avss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/id 17, 1 uA/um as in the cascodes
xr2 drop_n avss avss sky130_fd_pr__res_high_po_0p35 l=350 $ 350 kohm, 0.33 V at 0.95 uA, above the null sinks' degeneration

* p cascode bias
* vbpc is an lvt diode of the cascode's own kind, so that the fold sources' drop follows the
* cascode threshold, which is far below pfet_01v8's when cold. its 2 uA sink slews the 2 pF of
* cascode gates after power-down within a few microseconds.
xr3 avdd drop_p avss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm, fold sources and their degeneration near 0.3 V at tt
xm14 vbpc vbpc drop_p avdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ lvt at the cascodes' length, 2 uA
xm15 vbpc vbn avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of xm26, 2 uA

* power-down clamps
xm17 vbn pd avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds a gate node
xm27 core_n pd avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds a gate node
xm30 vbnt pd avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds a gate node
xm18 vbnc pd avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds a gate node
xm19 kick pd avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds a gate node
xm20 vbp pdb avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum hvt, holds a gate node
xm21 vbpc pdb avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum hvt, holds a gate node

* vref divider
* vref is held at avss in power-down, so every wake-up starts the storage capacitors from the same 0 V.
xm22 divider_top pd avdd avdd sky130_fd_pr__pfet_01v8_hvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.4 kohm on, matches xm23
xr4 divider_top vref avss sky130_fd_pr__res_high_po_0p35 l=86 $ 86 kohm, 49 kohm thevenin
xr5 vref divider_bottom avss sky130_fd_pr__res_high_po_0p35 l=114 $ 114 kohm, vref at 0.57 avdd
xm23 divider_bottom pdb avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.4 kohm on, matches xm22
xm24 vref pd avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xc1 vref avss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, small beside the 16 pF load to keep settling fast

.ends
