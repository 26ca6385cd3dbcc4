* opamp10 mirror load, hand-written schematic of the interdigitated array

.subckt opamp10_load MIRROR NODE1 VSS

* M3, the diode
XM3_1 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1
XM3_2 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1

* M4
XM4_1 NODE1 MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1
XM4_2 NODE1 MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1

* DUMMIES AT BOTH ENDS
XDUMMY_1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1
XDUMMY_2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1

.ends opamp10_load
