* A small extracted block, written by hand for the wiring tests
.subckt opamp10 VDD VSS INP INN OUT IBIAS
X0 node1 INP tail tail sky130_fd_pr__pfet_g5v0d10v5 ad=1.5 as=1.5 pd=10.6 ps=10.6 w=5 l=1
X1 OUT node1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.5 as=1.5 pd=10.6 ps=10.6 w=5 l=0.5
+ m=1
R0 node1 node1__2 12.5
Cw0 node1 VSS 30f
Cw1 node1__2 VDD 2e-14
Cw2 tail VSS 1e-13
Cw3 OUT VSS 150f
Cw4 IBIAS OUT 25f
Cw5 IBIAS VDD 80f
Cw6 INN INP 5f
Cw7 INN VSS 10f
Cw8 INP VSS 12f
Cw9 nz OUT 0.12p
Cw10 nz VSS 8f
Cw11 mirror VSS 20f
Cw12 mirror node1 9.9f
Cw13 tail OUT 10.1f
Cw14 VDD VSS 200f
.ends opamp10
