loop gain, unity-gain buffer at vcm

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias ibias 0 {ibias * ibias_scale}
vinp inp 0 {vcm}

* BUFFER WITH THE PROBE AT INN
* vprobe sets INN at OUT plus its value, and iinject drives current into INN.
xdut vdd 0 inp inn out ibias BLOCK
vprobe inn out dc 0 ac 1
iinject 0 inn dc 0 ac 0
cload out 0 {cload}

.control
* VOLTAGE INJECTION
ac dec 40 10 1g
let voltage_gain = -v(out) / v(inn)

* CURRENT INJECTION
alter @vprobe[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 10 1g
let returned = -i(vprobe)
let current_gain = -returned / (returned + 1)

* LOOP GAIN
* Middlebrook's double injection, which takes in the loading on both
* sides of the probe.
let loop = (ac1.voltage_gain * current_gain - 1) / (ac1.voltage_gain + current_gain + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac gain_db find loop_db at=10
meas ac unity when loop_db=0
meas ac phase_at_unity find loop_phase when loop_db=0
let gbw_mhz = unity / 1e6
let pm_deg = 180 + phase_at_unity
print gbw_mhz pm_deg

* VECTORS FOR THE PLOTS
* Frequency, loop_db and loop_phase into loop.data beside the deck. The
* measures above have read both vectors, so wrdata cannot meet a missing
* one, whose error would void the run.
set wr_singlescale
set wr_vecnames
wrdata loop.data loop_db loop_phase
.endc
.end
