.subckt null_core avdd avss inp inn vref ph1 ph2 clear hold pd vcm vcmr vcn naux vbnt vbnc vbpc

* switch drivers
xdrive_ph1 ph1 ph1_buf ph1_bar avdd avss null_core_driver
xdrive_ph2 ph2 ph2_buf ph2_bar avdd avss null_core_driver
xdrive_clear clear clear_bar avdd avss null_core_inverter
xdrive_hold hold hold_bar avdd avss null_core_inverter
xdrive_pd pd pd_bar avdd avss null_core_inverter

* input switching
* wide gates, since their resistance is thermal noise in series with the null pair's gate
xsinp inp np ph2_buf ph2_bar avdd avss null_core_input_gate
xsinn inn np ph2_bar ph2_buf avdd avss null_core_input_gate

* output sampling and twins
xsn no vcn ph1_buf ph1_bar avdd avss null_core_tgate
xsnr twin_n vcnr ph1_buf ph1_bar avdd avss null_core_tgate
xsm no vcm ph2_buf ph2_bar avdd avss null_core_tgate
xsmr twin_m vcmr ph2_buf ph2_bar avdd avss null_core_tgate

* the twins reach vref through about 170 kOhm so that, during the switching edge, their outer node is
* a few fF like no. fed straight from vref they take a different share of the channel charge.
xtwn vref twin_n avss sky130_fd_pr__res_high_po_0p35 l=150 $ 167 kOhm at tt, 27 C (178 at 125 C): 0.6 us refresh of vcnr
xtwm vref twin_m avss sky130_fd_pr__res_high_po_0p35 l=150 $ 167 kOhm at tt, 27 C (178 at 125 C): 2.7 us refresh of vcmr

* dummy drains, so that each twin node carries the device loading of no
* (the output cascode, the mirror cascode and the other phase's switch, held off)
xdcn_p twin_n avdd avdd avdd sky130_fd_pr__pfet_01v8_lvt w=96 l=8 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ copies xcasn
xdcn_n twin_n avss avss avss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copies xmcn
xdcn_s twin_n vref avss avdd avdd avss null_core_tgate
xdcm_p twin_m avdd avdd avdd sky130_fd_pr__pfet_01v8_lvt w=96 l=8 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ copies xcasn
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
xcn vcn avss sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ 3.55 pF, null self-loop near 230 kHz at 6 uS of aux gm
xcnr vcnr avss sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ 3.55 pF, twin of cn
xcm vcm avss sky130_fd_pr__cap_mim_m3_1 w=90 l=90 $ 16.2 pF, scaled with the pair's 180 uS for fz near 160 kHz
xcmr vcmr avss sky130_fd_pr__cap_mim_m3_1 w=90 l=90 $ 16.2 pF, twin of cm

* tails
* w = 2 um fingers, the unit of the vbnt reference in bias, at 0.5 uA a finger
xtail tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 $ 12 uA
xtaila tail_aux vbnt avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 1 uA

* main pair
* flicker noise at the gate falls with area, and at 6 uA the pair sits near the top of gm/id, so
* that the fold sources and sinks reach the input divided by a large gm. l = 1 um gives the least
* gate capacitance on OUT for the area.
xinp fold_p np tail avss sky130_fd_pr__nfet_01v8_lvt w=1500 l=1 nf=60 ad=217.5 as=224.75 pd=1517.4 ps=1567.98 $ gm/id 29, 180 uS, 15 nV at 100 Hz
xinn fold_n inn tail avss sky130_fd_pr__nfet_01v8_lvt w=1500 l=1 nf=60 ad=217.5 as=224.75 pd=1517.4 ps=1567.98 $ gm/id 29, 180 uS, 15 nV at 100 Hz

* aux pair
* long, so that its flicker current stays small beside the pair's gm at the 6 uS the self-loop needs
xauxp fold_p vcnr tail_aux avss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ gm/id 12, 0.5 uA, 6 uS
xauxn fold_n naux tail_aux avss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ gm/id 12, 0.5 uA, 6 uS

* fold sources
* lvt, with the least flicker of the kit's devices for a given area. the degeneration cuts their
* own flicker current by 1 + gm r and keeps the reference ratio on the resistors.
xfoldp fold_p vbpf deg_p avdd sky130_fd_pr__pfet_01v8_lvt w=192 l=8 nf=8 ad=27.84 as=34.8 pd=194.32 ps=242.9 $ gm/id 12, 8.4 uA
xfoldn fold_n vbpf deg_n avdd sky130_fd_pr__pfet_01v8_lvt w=192 l=8 nf=8 ad=27.84 as=34.8 pd=194.32 ps=242.9 $ gm/id 12, 8.4 uA
xrfoldp avdd deg_p avss sky130_fd_pr__res_high_po_0p35 l=8 $ 8 kOhm, 0.07 V, gm r 0.8
xrfoldn avdd deg_n avss sky130_fd_pr__res_high_po_0p35 l=8 $ 8 kOhm, 0.07 V, gm r 0.8

* fold reference
* two fingers of the fold sources on four times the resistor, fed from four vbnt units, so that
* the fold current follows the tail current over the corners. the 2 uA also charges the 9 pF of
* fold gates within a few microseconds after power-down.
xfoldref vbpf vbpf deg_r avdd sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16 $ 2 uA
xrfoldref avdd deg_r avss sky130_fd_pr__res_high_po_0p35 l=32 $ 32 kOhm
xfoldsink vbpf vbnt avss avss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 2 uA
xpdf vbpf pd_bar avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum hvt, holds a gate node

* pmos cascodes
* lvt, because a pfet_01v8 cascode gate would sit at avss when cold; wide for a low vdsat above
* the degenerated fold sources at 1.62 V and 125 C
xcasp mirror vbpc fold_p avdd sky130_fd_pr__pfet_01v8_lvt w=96 l=8 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ gm/id 16, 1.7 uA, gm/gds above 400
xcasn no vbpc fold_n avdd sky130_fd_pr__pfet_01v8_lvt w=96 l=8 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ gm/id 16, 1.7 uA, gm/gds above 400

* low-voltage cascode mirror
* the sinks are long, in weak inversion and degenerated, because an nfet in strong inversion
* carries several times the flicker current of the pfet sources at the same current
xmcp mirror vbnc sink_p avss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/id 20, 1.7 uA
xmcn no vbnc sink_n avss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/id 20, 1.7 uA
xmsp sink_p mirror sdeg_p avss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ gm/id 21, 1.7 uA
xmsn sink_n mirror sdeg_n avss sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ gm/id 21, 1.7 uA
xrsp sdeg_p avss avss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm, 0.17 V, gm r 3.6
xrsn sdeg_n avss avss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm, 0.17 V, gm r 3.6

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

.subckt null_core_input_gate a b on off avdd avss
xn a on b avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 8 kOhm with xp at mid-rail, ss 1.62 V -40 C
xp a off b avdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3 kOhm at tt; wider gates add charge at INP and little less noise
.ends null_core_input_gate
