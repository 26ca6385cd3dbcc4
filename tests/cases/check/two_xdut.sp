supply current, a bench template with two xdut lines
vdd vdd 0 {vdd}
ibias ibias 0 {ibias * ibias_scale}
vinp inp 0 {vcm}
xdut vdd 0 inp out out ibias BLOCK
xdut vdd 0 inp out out ibias BLOCK
cload out 0 {cload}
.end
