block opamp10
ports {VDD VSS INP INN OUT IBIAS}
finger {w 5 nf 1 ad 1.5 as 1.5 pd 10.6 ps 10.6}
devices {M1 {type pfet role input l 1.5 fingers 8 nets {MIRROR INN TAIL TAIL}} M2 {type pfet role input l 1.5 fingers 8 nets {NODE1 INP TAIL TAIL}} M3 {type nfet role load l 1.0 fingers 6 nets {MIRROR MIRROR VSS VSS}} M4 {type nfet role load l 1.0 fingers 6 nets {NODE1 MIRROR VSS VSS}} M5 {type pfet role tail l 1.0 fingers 10 nets {TAIL IBIAS VDD VDD}} M6 {type nfet role cs l 0.5 fingers 0 nets {OUT NODE1 VSS VSS}} M7 {type pfet role source l 1.0 fingers 70 nets {OUT IBIAS VDD VDD}} M8 {type pfet role source l 1.0 fingers 4 nets {IBIAS IBIAS VDD VDD}} MR {type nfet role resistor l 0.8 fingers 3 nets {NODE1 VDD NZ NODE1}}}
groups {pair {devices {M1 M2} type pfet l 1.5 rows 2 dummies 4 dummy_net TAIL} load {devices {M3 M4} type nfet l 1.0 rows 1 dummies 2 dummy_net VSS} sources {devices {M5 M7 M8} type pfet l 1.0 rows 3 dummies 6 dummy_net VDD} cs {devices M6 type nfet l 0.5 rows 1 dummies 2 dummy_net VSS} resistor {devices MR type nfet l 0.8 rows 1 dummies 2 dummy_net NODE1 well isolated}}
cc {units 8 w 10 l 10 top NZ bottom OUT}
