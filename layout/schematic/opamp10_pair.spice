* opamp10 input pair, hand-written schematic of the common-centroid array

.subckt opamp10_pair INP INN MIRROR NODE1 TAIL VSS

* M1
XM1_1 MIRROR INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 nf=1
XM1_2 MIRROR INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 nf=1
XM1_3 MIRROR INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 nf=1
XM1_4 MIRROR INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 nf=1
XM1_5 MIRROR INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 nf=1
XM1_6 MIRROR INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 nf=1
XM1_7 MIRROR INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 nf=1
XM1_8 MIRROR INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 nf=1

* M2
XM2_1 NODE1 INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 nf=1
XM2_2 NODE1 INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 nf=1
XM2_3 NODE1 INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 nf=1
XM2_4 NODE1 INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 nf=1
XM2_5 NODE1 INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 nf=1
XM2_6 NODE1 INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 nf=1
XM2_7 NODE1 INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 nf=1
XM2_8 NODE1 INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 nf=1

* DUMMIES AT THE ROW ENDS
XDUMMY_1 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 nf=1
XDUMMY_2 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 nf=1
XDUMMY_3 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 nf=1
XDUMMY_4 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 nf=1

.ends opamp10_pair
