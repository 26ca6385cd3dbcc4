operating point of MR's body, buffer held at its low level

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias ibias 0 {ibias * ibias_scale}

* BUFFER
* OUT is held at the slew bench's settled low level, which the slew
* window skips, and the input sits with it.
vinp inp 0 {vlow}
vout out 0 {vlow}
xdut vdd 0 inp out out ibias BLOCK

.control
op
let held = v(out)
print held
.endc
.end
