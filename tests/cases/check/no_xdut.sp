supply current, a bench template without its xdut line
vdd vdd 0 {vdd}
ibias ibias 0 {ibias * ibias_scale}
vinp inp 0 {vcm}
cload out 0 {cload}
.end
