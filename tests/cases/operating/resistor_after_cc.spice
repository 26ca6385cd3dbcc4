* opamp10 with MR between CC and OUT, CC's top plate on node 1, a fault copy that R11 must fail

.subckt opamp10 VDD VSS INP INN OUT IBIAS

* M1, INPUT ON INN
XM1_1 MIRROR INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM1_2 MIRROR INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM1_3 MIRROR INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM1_4 MIRROR INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM1_5 MIRROR INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM1_6 MIRROR INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM1_7 MIRROR INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM1_8 MIRROR INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6

* M2, INPUT ON INP
XM2_1 NODE1 INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM2_2 NODE1 INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM2_3 NODE1 INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM2_4 NODE1 INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM2_5 NODE1 INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM2_6 NODE1 INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM2_7 NODE1 INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM2_8 NODE1 INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6

* M3, MIRROR DIODE
XM3_1 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM3_2 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM3_3 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM3_4 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM3_5 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM3_6 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6

* M4, MIRROR OUTPUT
XM4_1 NODE1 MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM4_2 NODE1 MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM4_3 NODE1 MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM4_4 NODE1 MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM4_5 NODE1 MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM4_6 NODE1 MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6

* M5, TAIL SOURCE
XM5_1 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM5_2 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM5_3 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM5_4 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM5_5 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM5_6 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM5_7 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM5_8 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM5_9 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM5_10 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM5_11 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM5_12 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6

* M6, SECOND STAGE
XM6_1 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_2 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_3 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_4 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_5 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_6 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_7 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_8 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_9 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_10 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_11 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_12 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_13 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_14 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_15 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_16 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_17 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_18 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_19 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_20 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_21 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_22 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_23 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_24 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_25 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM6_26 OUT NODE1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6

* M7, OUTPUT SOURCE
XM7_1 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_2 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_3 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_4 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_5 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_6 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_7 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_8 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_9 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_10 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_11 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_12 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_13 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_14 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_15 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_16 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_17 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_18 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_19 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_20 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_21 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_22 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_23 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_24 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_25 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_26 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_27 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_28 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_29 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_30 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_31 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_32 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_33 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_34 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_35 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_36 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_37 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_38 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_39 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_40 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_41 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_42 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_43 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_44 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_45 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_46 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_47 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_48 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_49 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_50 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_51 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_52 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_53 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_54 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_55 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_56 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_57 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_58 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_59 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM7_60 OUT IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6

* M8, BIAS DIODE
XM8_1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM8_2 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM8_3 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XM8_4 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6

* MR, FROM NZ TO OUT IN ITS ISOLATED P-WELL
XMR_1 NZ VDD OUT NODE1 sky130_fd_pr__nfet_g5v0d10v5 l=0.6 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XMR_2 NZ VDD OUT NODE1 sky130_fd_pr__nfet_g5v0d10v5 l=0.6 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6

* DUMMIES
XDUMMY_PAIR_1 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XDUMMY_PAIR_2 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XDUMMY_PAIR_3 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XDUMMY_PAIR_4 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XDUMMY_LOAD_1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XDUMMY_LOAD_2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XDUMMY_SOURCES_1 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XDUMMY_SOURCES_2 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XDUMMY_SOURCES_3 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XDUMMY_SOURCES_4 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XDUMMY_CS_1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XDUMMY_CS_2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XDUMMY_RESISTOR_1 NODE1 NODE1 NODE1 NODE1 sky130_fd_pr__nfet_g5v0d10v5 l=0.6 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XDUMMY_RESISTOR_2 NODE1 NODE1 NODE1 NODE1 sky130_fd_pr__nfet_g5v0d10v5 l=0.6 w=5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6

* CC, TOP PLATE ON NODE1
XCC_1 NODE1 NZ sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC_2 NODE1 NZ sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC_3 NODE1 NZ sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC_4 NODE1 NZ sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC_5 NODE1 NZ sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC_6 NODE1 NZ sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC_7 NODE1 NZ sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC_8 NODE1 NZ sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC_9 NODE1 NZ sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC_10 NODE1 NZ sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC_11 NODE1 NZ sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC_12 NODE1 NZ sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends opamp10
