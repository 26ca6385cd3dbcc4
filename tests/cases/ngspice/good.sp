divider swept over three points
vsupply top 0 1
rupper top middle 1k
rlower middle 0 1k
.control
dc vsupply 0 1 0.5
set wr_singlescale
set wr_vecnames
wrdata out.txt v(middle)
.endc
.end
