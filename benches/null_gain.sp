null amplifier gain from NP to NO alone, phase 2 held, biased from fixture sources

vavdd AVDD 0 {vdd}

* phase 2 held, null storage pinned to vref by clear
vph1 PH1 0 0
vph2 PH2 0 {vdd}
vclear CLEAR 0 {vdd}
vhold HOLD 0 0
vpd PD 0 0

vinp INP 0 dc {vdd/2} ac 1
vinn INN 0 dc {vdd/2}

* null_core stands first, so that its mismatch draws do not move when the fixture's devices change
xnull AVDD 0 INP INN VREF PH1 PH2 CLEAR HOLD PD VCM VCMR VCN NAUX vbnt vbnc vbpc null_core

* output held at its level by a slow servo onto its own aux input
lservo VCM NAUX 1e12
cservo NAUX 0 1e3

* bias units at the currents of the bias block at tt
ivbnt AVDD vbnt 2u
xdiode_vbnt1 vbnt vbnt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_vbnt2 vbnt vbnt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_vbnt3 vbnt vbnt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_vbnt4 vbnt vbnt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode biases
ivbnc AVDD vbnc 1u
xdiode_vbnc vbnc vbnc drop_n 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrop_n drop_n 0 0 sky130_fd_pr__res_high_po_0p35 l=350
xdrop_p AVDD drop_p 0 sky130_fd_pr__res_high_po_0p35 l=100
xdiode_vbpc vbpc vbpc drop_p AVDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
ivbpc vbpc 0 2u

* vref at 0.57 avdd behind 49 kOhm
rvref_top AVDD VREF 86k
rvref_bottom VREF 0 114k

.control
save VCM
ac dec 10 0.01 1
let a_null = vdb(VCM)
let a_null_db = a_null[0]
echo "a_null_db = $&a_null_db"
.endc
.end
