* extracted-style netlist of two storage nodes, vcn with its naux link and vcnr, with known
* coupling to the clocked pins; the vcn-naux capacitor lies inside the joined node
.subckt null_core vcn naux vcnr ph1 ph2 clear hold avss
C0 vcn avss 100f
C1 naux avss 40f
C2 vcn naux 5f
C3 vcnr avss 130f
C4 vcnr naux 3f
C5 ph1 vcn 0.2f
C6 naux ph1 0.05f
C7 vcnr ph1 0.21f
C8 ph2 vcnr 0.3f
C9 naux clear 0.11f
C10 hold vcn 0.4f
C11 vcnr hold 0.45f
C12 clear avss 1f
C13 ph2 avss 1f
.ends
