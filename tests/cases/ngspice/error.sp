deck that names a subcircuit the kit does not have
vsupply top 0 1
xdevice top 0 0 0 nokit_device l=1 w=5
.control
op
.endc
.end
