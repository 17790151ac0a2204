* extracted-style netlist with a known wiring capacitance on each net
.subckt other no avss
C0 no avss 100f
.ends
.subckt null_core avdd avss no twin_n
X0 no a avss avss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 no avss 2.5f
C1 no twin_n 0.5f
C2 twin_n avss 1.25e-15
C3 avdd
+ avss 7f
C4 no no 9f
.ends
