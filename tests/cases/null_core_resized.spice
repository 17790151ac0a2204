* null_core with trial sizes for the layout script's floorplan test: a smaller pair that needs no
* substrate taps inside its ring, four-finger fold sources, two-finger cascode units, short sinks,
* a long aux pair much wider than the main pair, three-micron NP switches and other storage capacitors
.subckt null_core avdd avss inp inn vref ph1 ph2 clear hold pd vcm vcmr vcn naux vbnt vbnc vbpc

xdrive_ph1 ph1 ph1_buf ph1_bar avdd avss null_core_driver
xdrive_ph2 ph2 ph2_buf ph2_bar avdd avss null_core_driver
xdrive_clear clear clear_bar avdd avss null_core_inverter
xdrive_hold hold hold_bar avdd avss null_core_inverter
xdrive_pd pd pd_bar avdd avss null_core_inverter

xsinp inp np ph2_buf ph2_bar avdd avss null_core_input_gate
xsinn inn np ph2_bar ph2_buf avdd avss null_core_input_gate

xsn no vcn ph1_buf ph1_bar avdd avss null_core_tgate
xsnr twin_n vcnr ph1_buf ph1_bar avdd avss null_core_tgate
xsm no vcm ph2_buf ph2_bar avdd avss null_core_tgate
xsmr twin_m vcmr ph2_buf ph2_bar avdd avss null_core_tgate

xtwn vref twin_n avss sky130_fd_pr__res_high_po_0p35 l=150
xtwm vref twin_m avss sky130_fd_pr__res_high_po_0p35 l=150

xdcn_p twin_n avdd avdd avdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 nf=4
xdcn_n twin_n avss avss avss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1
xdcn_s twin_n vref avss avdd avdd avss null_core_tgate
xdcm_p twin_m avdd avdd avdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 nf=4
xdcm_n twin_m avss avss avss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1
xdcm_s twin_m vref avss avdd avdd avss null_core_tgate

xrn vref vcn clear clear_bar avdd avss null_core_reset
xrnr vref vcnr clear clear_bar avdd avss null_core_reset
xrm vref vcm hold hold_bar avdd avss null_core_reset
xrmr vref vcmr hold hold_bar avdd avss null_core_reset

xpdn vcn pd vcnr avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
xpdm vcm pd vcmr avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1

xcn vcn avss sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xcnr vcnr avss sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xcm vcm avss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcmr vcmr avss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

xtail tail vbnt avss avss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16
xtaila tail_aux vbnt avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2

xinp fold_p np tail avss sky130_fd_pr__nfet_01v8_lvt w=80 l=4 nf=16
xinn fold_n inn tail avss sky130_fd_pr__nfet_01v8_lvt w=80 l=4 nf=16

xauxp fold_p vcnr tail_aux avss sky130_fd_pr__nfet_01v8_lvt w=4 l=24 nf=8
xauxn fold_n naux tail_aux avss sky130_fd_pr__nfet_01v8_lvt w=4 l=24 nf=8

xfoldp fold_p vbpf deg_p avdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=8
xfoldn fold_n vbpf deg_n avdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=8
xrfoldp avdd deg_p avss sky130_fd_pr__res_high_po_0p35 l=8
xrfoldn avdd deg_n avss sky130_fd_pr__res_high_po_0p35 l=8

xfoldref vbpf vbpf deg_r avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1
xrfoldref avdd deg_r avss sky130_fd_pr__res_high_po_0p35 l=32
xfoldsink vbpf vbnt avss avss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xpdf vbpf pd_bar avdd avdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 nf=1

xcasp mirror vbpc fold_p avdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 nf=4
xcasn no vbpc fold_n avdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 nf=4

xmcp mirror vbnc sink_p avss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1
xmcn no vbnc sink_n avss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1
xmsp sink_p mirror sdeg_p avss sky130_fd_pr__nfet_01v8 w=24 l=6 nf=4
xmsn sink_n mirror sdeg_n avss sky130_fd_pr__nfet_01v8 w=24 l=6 nf=4
xrsp sdeg_p avss avss sky130_fd_pr__res_high_po_0p35 l=60
xrsn sdeg_n avss avss sky130_fd_pr__res_high_po_0p35 l=60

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

.subckt null_core_input_gate a b on off avdd avss
xn a on b avss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=1
xp a off b avdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1
.ends null_core_input_gate
