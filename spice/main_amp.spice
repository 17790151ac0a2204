.subckt main_amp avdd avss inp inn auxp auxn out vbn vbp pd

* main pair
xm1 n1 inp tm avss sky130_fd_pr__nfet_01v8_lvt w=700 l=1 nf=35 ad=104.4 as=104.4 pd=730.4 ps=730.4 $ gm/id 27, 8.8 uA, 27 nV at 100 Hz, ft 15 MHz
xm2 nd inn tm avss sky130_fd_pr__nfet_01v8_lvt w=700 l=1 nf=35 ad=104.4 as=104.4 pd=730.4 ps=730.4 $ gm/id 27, 8.8 uA, 27 nV at 100 Hz, ft 15 MHz
xm3 tm vbn avss avss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 16 uA

* aux pair
* the source resistors set gm_aux/gm_main near 0.1 and keep it linear over +-80 mV
* at a lower gate voltage than a strong-inversion pair would need
xm4 n1 auxp sp avss sky130_fd_pr__nfet_01v8_lvt w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ gm/id 20, 2 uA
xm5 nd auxn sn avss sky130_fd_pr__nfet_01v8_lvt w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ gm/id 20, 2 uA
xr1 sp ta avss sky130_fd_pr__res_high_po_0p35 l=20 $ 21 kohm
xr2 sn ta avss sky130_fd_pr__res_high_po_0p35 l=20 $ 21 kohm
xm6 ta vbn avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA

* mirror load
* l sets the mirror's 1/f at the input and w/l stays at 20 to match xm9
xm7 nd nd avdd avdd sky130_fd_pr__pfet_01v8_lvt w=100 l=5 nf=5 ad=17.4 as=17.4 pd=121.7 ps=121.7 $ gm/id 10.5, 11 uA, 38 nV at 100 Hz, ft 9 MHz
xm8 n1 nd avdd avdd sky130_fd_pr__pfet_01v8_lvt w=100 l=5 nf=5 ad=17.4 as=17.4 pd=121.7 ps=121.7 $ gm/id 10.5, 11 uA, 38 nV at 100 Hz, ft 9 MHz

* output stage
* xm9 has 12 times the w/l of xm8 so n1 sits at the mirror gate voltage with no input offset
xm9 out n1 ns avdd sky130_fd_pr__pfet_01v8_lvt w=360 l=1.5 nf=18 ad=52.2 as=58 pd=365.2 ps=405.8 $ gm/id 11, 130 uA
xm10 ns pd avdd avdd sky130_fd_pr__pfet_01v8_hvt w=320 l=0.35 nf=16 ad=46.4 as=52.2 pd=324.6 ps=365.2 $ triode, 3 mV drop
* wide vbn sinks run about 10 percent above 1 uA/um, so w is 108 for 120 uA
xm11 out vbn avss avss sky130_fd_pr__nfet_01v8 w=108 l=2 nf=27 ad=16.24 as=16.24 pd=120.1 ps=120.1 $ 120 uA

* compensation
xr3 n1 nc avss sky130_fd_pr__res_high_po_0p35 l=3.5 $ 4.4 kohm, zero near the output pole
xc1 nc out sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 9.9 pF, 3.8 MHz unity gain with both null gates on OUT
* wire estimate on the first-stage output
cw_n1 n1 avss 30f

* power-down clamp
xm12 out pd avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends main_amp
