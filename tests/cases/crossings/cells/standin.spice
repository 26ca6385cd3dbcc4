* stand-in of a block, a resistor from each input to the output
.subckt standin VDD VSS INP INN OUT IBIAS
rinp INP OUT 1k
rinn INN OUT 1k
rbias IBIAS VSS 10k
.ends
