* Stand-in for a block in the bench tests, a single-pole transconductor
* of 1 mS into 1 MOhm, with 10 fF on each input as a gate would have.
* Ideal elements, for tests only.
.subckt single_pole VDD VSS INP INN OUT IBIAS
gstage VSS OUT INP INN 1e-3
cinp INP VSS 10e-15
cinn INN VSS 10e-15
rout OUT VSS 1e6
rbias VDD IBIAS 1e5
.ends single_pole
