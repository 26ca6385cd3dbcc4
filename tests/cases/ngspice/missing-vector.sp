deck that writes a vector that does not exist
vsupply top 0 1
rload top 0 1k
.control
dc vsupply 0 1 0.5
set wr_singlescale
set wr_vecnames
wrdata out.txt v(top) v(nothere)
.endc
.end
