* Stand-in for a block in the bench tests, a transconductor of 1 mS whose
* output current stops at {up} uA sourced and {down} uA sunk. Ideal
* elements, for tests only.
.subckt slew_limited VDD VSS INP INN OUT IBIAS
bstage VSS OUT i = {max(min(1e-3 * (v(INP) - v(INN)), up * 1e-6), -down * 1e-6)}
rout OUT VSS 1e6
rbias VDD IBIAS 1e5
.ends slew_limited
