* two voltage sources in parallel, which no operating point satisfies
vfirst a 0 1
vsecond a 0 2
rload a 0 1k
.end
