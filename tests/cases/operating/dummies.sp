operating point of the input pair's dummies, unity-gain buffer at vcm

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias ibias 0 {ibias * ibias_scale}
vinp inp 0 {vcm}

* BUFFER
xdut vdd 0 inp out out ibias BLOCK
cload out 0 {cload}

.control
op
.endc
.end
