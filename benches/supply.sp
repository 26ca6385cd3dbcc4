supply current, unity-gain buffer at vcm

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias ibias 0 {ibias * ibias_scale}
vinp inp 0 {vcm}

* BUFFER
xdut vdd 0 inp out out ibias BLOCK
cload out 0 {cload}

.control
op
* The reference current returns through IBIAS, so VDD carries it too.
let idd_ua = -i(vdd) * 1e6
print idd_ua
.endc
.end
