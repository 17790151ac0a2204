* extracted-style cell: devices renumbered, drain and source swapped, the stack's middle renamed
.subckt cell avdd avss tail fold inp vb vbp
X0 avdd vbp net_3_4 avdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=2
X1 net_3_4 vbp fold avdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16
+ ps=8.58 w=4 l=2
X2 avss avss avss avss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=4
X3 tail inp fold avss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=4
X4 avss vb tail avss sky130_fd_pr__nfet_01v8 w=2 l=2
C0 fold avss 1f
.ends
