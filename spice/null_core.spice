.subckt null_core avdd avss inp inn vref ph1 ph2 clear hold pd vcm vcmr vcn naux vbnt vbp vbnc vbpc

* switch drivers
xdrive_ph1 ph1 ph1_buf ph1_bar avdd avss null_core_driver
xdrive_ph2 ph2 ph2_buf ph2_bar avdd avss null_core_driver
xdrive_clear clear clear_bar avdd avss null_core_inverter
xdrive_hold hold hold_bar avdd avss null_core_inverter

* input switching
xsinp inp np ph2_buf ph2_bar avdd avss null_core_tgate
xsinn inn np ph2_bar ph2_buf avdd avss null_core_tgate

* output sampling and twins
xsn no vcn ph1_buf ph1_bar avdd avss null_core_tgate
xsnr twin_n vcnr ph1_buf ph1_bar avdd avss null_core_tgate
xsm no vcm ph2_buf ph2_bar avdd avss null_core_tgate
xsmr twin_m vcmr ph2_buf ph2_bar avdd avss null_core_tgate

* the twins reach vref through 150 kOhm so that, during the switching edge, their outer node is
* a few fF like no. fed straight from vref they take a different share of the channel charge.
xtwn vref twin_n avss sky130_fd_pr__res_high_po_0p35 l=150 $ 150 kOhm, 0.5 us refresh of vcnr
xtwm vref twin_m avss sky130_fd_pr__res_high_po_0p35 l=150 $ 150 kOhm, 0.8 us refresh of vcmr

* dummy drains, so that each twin node carries the device loading of no
* (the output cascode, the mirror cascode and the other phase's switch, held off)
xdcn_p twin_n avdd avdd avdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ copies xcasn
xdcn_n twin_n avss avss avss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copies xmcn
xdcn_s twin_n vref avss avdd avdd avss null_core_tgate
xdcm_p twin_m avdd avdd avdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ copies xcasn
xdcm_n twin_m avss avss avss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copies xmcn
xdcm_s twin_m vref avss avdd avdd avss null_core_tgate

* reset and hold to vref
xrn vref vcn clear clear_bar avdd avss null_core_reset
xrnr vref vcnr clear clear_bar avdd avss null_core_reset
xrm vref vcm hold hold_bar avdd avss null_core_reset
xrmr vref vcmr hold hold_bar avdd avss null_core_reset

* power-down shorts
xpdn vcn pd vcnr avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes 0 V, vref is off
xpdm vcm pd vcmr avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes 0 V, vref is off

* storage
xcn vcn avss sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 3.07 pF, phase-1 loop at 340 kHz
xcnr vcnr avss sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 3.07 pF, twin of cn
xcm vcm avss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5.03 pF, fz 177 kHz at 56 uS
xcmr vcmr avss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5.03 pF, twin of cm

* tails
* sinks and sources repeat the reference units of the bias block (nfet w=2, pfet w=4), because
* the models carry a different current per um at other widths. the tails run from vbnt at
* 0.5 uA a unit, which keeps them saturated at the low end of the input range.
xtail1 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, 8 uA in all
xtail2 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, 8 uA in all
xtail3 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, 8 uA in all
xtail4 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, 8 uA in all
xtail5 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, 8 uA in all
xtail6 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, 8 uA in all
xtail7 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, 8 uA in all
xtail8 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, 8 uA in all
xtail9 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, 8 uA in all
xtail10 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, 8 uA in all
xtail11 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, 8 uA in all
xtail12 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, 8 uA in all
xtail13 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, 8 uA in all
xtail14 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, 8 uA in all
xtail15 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, 8 uA in all
xtail16 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, 8 uA in all
xtaila1 tail_aux vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, 1 uA in all
xtaila2 tail_aux vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA unit, 1 uA in all

* main pair
xinp fold_p np tail avss sky130_fd_pr__nfet_01v8_lvt w=18 l=4 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ gm/id 17, 4 uA, wide for a low vgs
xinn fold_n inn tail avss sky130_fd_pr__nfet_01v8_lvt w=18 l=4 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ gm/id 17, 4 uA, wide for a low vgs

* aux pair
* four 0.5 um fingers each, since the common-centroid split must not go below the model's 0.42 um
xauxp fold_p vcnr tail_aux avss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74 $ gm/id 10, 0.5 uA, 4.7 uS
xauxn fold_n naux tail_aux avss sky130_fd_pr__nfet_01v8_lvt w=2 l=16 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74 $ gm/id 10, 0.5 uA, 4.7 uS

* fold sources
* each source is a stack of two units, since a single L = 2 um unit left too little output
* resistance on the fold node when hot
xfoldp1 fold_p vbp fold_p1 avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain-side unit, 1 uA
xfoldp1s fold_p1 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source-side unit, triode
xfoldp2 fold_p vbp fold_p2 avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain-side unit, 1 uA
xfoldp2s fold_p2 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source-side unit, triode
xfoldp3 fold_p vbp fold_p3 avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain-side unit, 1 uA
xfoldp3s fold_p3 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source-side unit, triode
xfoldp4 fold_p vbp fold_p4 avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain-side unit, 1 uA
xfoldp4s fold_p4 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source-side unit, triode
xfoldp5 fold_p vbp fold_p5 avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain-side unit, 1 uA
xfoldp5s fold_p5 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source-side unit, triode
xfoldp6 fold_p vbp fold_p6 avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain-side unit, 1 uA
xfoldp6s fold_p6 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source-side unit, triode
xfoldn1 fold_n vbp fold_n1 avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain-side unit, 1 uA
xfoldn1s fold_n1 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source-side unit, triode
xfoldn2 fold_n vbp fold_n2 avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain-side unit, 1 uA
xfoldn2s fold_n2 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source-side unit, triode
xfoldn3 fold_n vbp fold_n3 avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain-side unit, 1 uA
xfoldn3s fold_n3 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source-side unit, triode
xfoldn4 fold_n vbp fold_n4 avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain-side unit, 1 uA
xfoldn4s fold_n4 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source-side unit, triode
xfoldn5 fold_n vbp fold_n5 avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain-side unit, 1 uA
xfoldn5s fold_n5 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source-side unit, triode
xfoldn6 fold_n vbp fold_n6 avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drain-side unit, 1 uA
xfoldn6s fold_n6 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source-side unit, triode

* pmos cascodes
* lvt, because a pfet_01v8 cascode gate would sit at avss when cold; lvt reaches the gain of
* pfet_01v8 only at long channel
xcasp mirror vbpc fold_p avdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ gm/id 14, 1.4 uA, gm/gds above 400
xcasn no vbpc fold_n avdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ gm/id 14, 1.4 uA, gm/gds above 400

* low-voltage cascode mirror
xmcp mirror vbnc sink_p avss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/id 21, 1.4 uA
xmcn no vbnc sink_n avss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/id 21, 1.4 uA
xmsp sink_p mirror avss avss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 12, 1.4 uA, long for ro
xmsn sink_n mirror avss avss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 12, 1.4 uA, long for ro

.ends null_core

.subckt null_core_inverter in out avdd avss
xp out in avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edges under 0.4 ns
xn out in avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ edges under 0.4 ns
.ends null_core_inverter

.subckt null_core_driver in buf bar avdd avss
xfirst in bar avdd avss null_core_inverter
xsecond bar buf avdd avss null_core_inverter
.ends null_core_driver

.subckt null_core_tgate a b on off avdd avss
xn a on b avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 52 kOhm with xp at ss 1.62 V -40 C
xp a off b avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size for charge injection
.ends null_core_tgate

.subckt null_core_reset a b on off avdd avss
xn a on b avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes 0 V in power-down
xp a off b avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 26 kOhm at ss 0.9 V, where the nfet is nearly off
.ends null_core_reset
