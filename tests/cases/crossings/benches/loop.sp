stand-in loop bench, figures from the supply and the input level

vdd vdd 0 {vdd}
vinp inp 0 {vcm}
xdut vdd 0 inp out out ibias standin

.csparam supply = {vdd}
.csparam level = {vcm}
.csparam broken = {broken}

.control
op
* GBW falls below 10 MHz under 2.25 V, and at 2.25 V with the input
* under 0.25 V
let gbw_mhz = 4 * supply + 1.01
if level lt 0.25
  let gbw_mhz = gbw_mhz - 1
end
let pm_deg = 70
let gain_db = 60
if broken > 0
  let pm_deg = missing_vector + 1
end
print gbw_mhz pm_deg gain_db
.endc
.end
