supply current, a bench template whose xdut line names a cell and not BLOCK
vdd vdd 0 {vdd}
ibias ibias 0 {ibias * ibias_scale}
vinp inp 0 {vcm}
xdut vdd 0 inp out out ibias single_pole
cload out 0 {cload}
.end
