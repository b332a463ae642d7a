* floating node between two capacitors, which gmin stepping resolves
vsource a 0 1
rload a 0 1k
ctop a b 1p
cbottom b 0 1p
.end
