* null_core with trial sizes for the layout script's floorplan test: a wide pair, long sinks and fold
* sources, wider cascodes and tails, two-finger NP switches and larger storage capacitors for vcm
.subckt null_core avdd avss inp inn vref ph1 ph2 clear hold pd vcm vcmr vcn naux vbnt vbp vbnc vbpc

xdrive_ph1 ph1 ph1_buf ph1_bar avdd avss null_core_driver
xdrive_ph2 ph2 ph2_buf ph2_bar avdd avss null_core_driver
xdrive_clear clear clear_bar avdd avss null_core_inverter
xdrive_hold hold hold_bar avdd avss null_core_inverter

xsinp inp np ph2_buf ph2_bar avdd avss null_core_tgate_np
xsinn inn np ph2_bar ph2_buf avdd avss null_core_tgate_np

xsn no vcn ph1_buf ph1_bar avdd avss null_core_tgate
xsnr twin_n vcnr ph1_buf ph1_bar avdd avss null_core_tgate
xsm no vcm ph2_buf ph2_bar avdd avss null_core_tgate
xsmr twin_m vcmr ph2_buf ph2_bar avdd avss null_core_tgate

xtwn vref twin_n avss sky130_fd_pr__res_high_po_0p35 l=150
xtwm vref twin_m avss sky130_fd_pr__res_high_po_0p35 l=150

xdcn_p twin_n avdd avdd avdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=4
xdcn_n twin_n avss avss avss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2
xdcn_s twin_n vref avss avdd avdd avss null_core_tgate
xdcm_p twin_m avdd avdd avdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=4
xdcm_n twin_m avss avss avss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2
xdcm_s twin_m vref avss avdd avdd avss null_core_tgate

xrn vref vcn clear clear_bar avdd avss null_core_reset
xrnr vref vcnr clear clear_bar avdd avss null_core_reset
xrm vref vcm hold hold_bar avdd avss null_core_reset
xrmr vref vcmr hold hold_bar avdd avss null_core_reset

xpdn vcn pd vcnr avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
xpdm vcm pd vcmr avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1

xcn vcn avss sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xcnr vcnr avss sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xcm vcm avss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xcmr vcmr avss sky130_fd_pr__cap_mim_m3_1 w=60 l=60

xtail1 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xtail2 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xtail3 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xtail4 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xtail5 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xtail6 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xtail7 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xtail8 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xtail9 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xtail10 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xtail11 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xtail12 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xtail13 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xtail14 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xtail15 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xtail16 tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xtaila1 tail_aux vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
xtaila2 tail_aux vbnt avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1

xinp fold_p np tail avss sky130_fd_pr__nfet_01v8_lvt w=80 l=4 nf=16
xinn fold_n inn tail avss sky130_fd_pr__nfet_01v8_lvt w=80 l=4 nf=16

xauxp fold_p vcnr tail_aux avss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=8
xauxn fold_n naux tail_aux avss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 nf=8

xfoldp1 fold_p vbp fold_p1 avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2
xfoldp1s fold_p1 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2
xfoldp2 fold_p vbp fold_p2 avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2
xfoldp2s fold_p2 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2
xfoldp3 fold_p vbp fold_p3 avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2
xfoldp3s fold_p3 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2
xfoldp4 fold_p vbp fold_p4 avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2
xfoldp4s fold_p4 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2
xfoldp5 fold_p vbp fold_p5 avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2
xfoldp5s fold_p5 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2
xfoldp6 fold_p vbp fold_p6 avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2
xfoldp6s fold_p6 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2
xfoldn1 fold_n vbp fold_n1 avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2
xfoldn1s fold_n1 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2
xfoldn2 fold_n vbp fold_n2 avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2
xfoldn2s fold_n2 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2
xfoldn3 fold_n vbp fold_n3 avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2
xfoldn3s fold_n3 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2
xfoldn4 fold_n vbp fold_n4 avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2
xfoldn4s fold_n4 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2
xfoldn5 fold_n vbp fold_n5 avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2
xfoldn5s fold_n5 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2
xfoldn6 fold_n vbp fold_n6 avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2
xfoldn6s fold_n6 vbp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2

xcasp mirror vbpc fold_p avdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=4
xcasn no vbpc fold_n avdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=4

xmcp mirror vbnc sink_p avss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2
xmcn no vbnc sink_n avss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2
xmsp sink_p mirror avss avss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4
xmsn sink_n mirror avss avss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4

.ends null_core

.subckt null_core_inverter in out avdd avss
xp out in avdd avdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.35 nf=1
xn out in avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=1
.ends null_core_inverter

.subckt null_core_driver in buf bar avdd avss
xfirst in bar avdd avss null_core_inverter
xsecond bar buf avdd avss null_core_inverter
.ends null_core_driver

.subckt null_core_tgate a b on off avdd avss
xn a on b avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1
xp a off b avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1
.ends null_core_tgate

.subckt null_core_reset a b on off avdd avss
xn a on b avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
xp a off b avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1
.ends null_core_reset

.subckt null_core_tgate_np a b on off avdd avss
xn a on b avss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=2
xp a off b avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2
.ends null_core_tgate_np
