stand-in slew bench, the rate from the supply

vdd vdd 0 {vdd}
vinp inp 0 {vlow}
xdut vdd 0 inp out out ibias standin

.csparam supply = {vdd}
.csparam broken = {broken}

.control
op
let sr_vus = 6 * supply
if broken > 0
  let sr_vus = missing_vector + 1
end
print sr_vus
.endc
.end
