slew, unity-gain buffer stepped between vlow and vhigh

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias ibias 0 {ibias * ibias_scale}

* BUFFER
* Up at 0.5 us, down at 2 us, each edge in 1 ns.
vinp inp 0 pulse({vlow} {vhigh} 0.5u 1n 1n 1.5u 4u)
xdut vdd 0 inp out out ibias BLOCK
cload out 0 {cload}

* The step's levels, as vectors for the control block
.csparam low = {vlow}
.csparam high = {vhigh}

.control
tran 0.5n 3u

* EDGES FROM 10 TO 50 % OF THE STEP
let rise_ten = low + 0.1 * (high - low)
let rise_half = low + 0.5 * (high - low)
let fall_ten = high - 0.1 * (high - low)
let fall_half = high - 0.5 * (high - low)
meas tran rise_start when v(out)=$&rise_ten rise=1
meas tran rise_end when v(out)=$&rise_half rise=1
meas tran fall_start when v(out)=$&fall_ten fall=1
meas tran fall_end when v(out)=$&fall_half fall=1
let sr_rise_vus = 0.4 * (high - low) / (rise_end - rise_start) / 1e6
let sr_fall_vus = 0.4 * (high - low) / (fall_end - fall_start) / 1e6
let sr_vus = sr_rise_vus
if sr_fall_vus < sr_rise_vus
  let sr_vus = sr_fall_vus
end
print sr_rise_vus sr_fall_vus sr_vus

* VECTORS FOR THE PLOTS
* Time, v(inp) and v(out) into slew.data beside the deck. The measures
* above have read v(out), and inp is the source's own node, so wrdata
* cannot meet a missing vector, whose error would void the run.
set wr_singlescale
set wr_vecnames
wrdata slew.data v(inp) v(out)
.endc
.end
