deck without a control block
vsupply top 0 1
rload top 0 1k
.op
.end
