* schematic-style cell: a tail unit, a stacked source and a pair device
.subckt cell avdd avss tail fold inp vb vbp
xtail tail vb avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 $ unit
xtop fold vbp mid avdd sky130_fd_pr__pfet_01v8 w=4 l=2
xbottom mid vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2
xin fold inp tail avss sky130_fd_pr__nfet_01v8_lvt w=18 l=4 nf=4
.ends
