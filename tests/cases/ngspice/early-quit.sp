deck that quits before its control block ends
vsupply top 0 1
rload top 0 1k
.control
op
quit
.endc
.end
