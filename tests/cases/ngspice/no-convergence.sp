deck with two sources fighting over one node, so the sweep aborts
vfirst top 0 1
vsecond top 0 2
.control
dc vfirst 0 1 0.5
set wr_singlescale
set wr_vecnames
wrdata out.txt v(top)
.endc
.end
