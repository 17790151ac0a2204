* three cells of the IP with one nested switch, for the device list of the model bench
.subckt bias avdd avss pd vbn
xm1 vbn vbn avss avss sky130_fd_pr__nfet_01v8 w=2 l=2
xr1 vbn avdd avss sky130_fd_pr__res_high_po_0p35 l=20
.ends bias

.subckt main_amp avdd avss inp out
xm1 out inp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xc1 out avss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends main_amp

.subckt null_core_tgate a b on off avdd avss
xn a on b avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xp a off b avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends null_core_tgate

.subckt null_core avdd avss no vcn ph1 ph1_bar
xsn no vcn ph1 ph1_bar avdd avss null_core_tgate
X7 vcn ph1 avss avss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 no avss 1.5e-14
.ends null_core
