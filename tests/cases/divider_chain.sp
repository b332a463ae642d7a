* resistor chain from a 1 V source, with a diode on its last node
vsource a 0 1
rtop a b 1k
rbottom b 0 1k
rtail b c 10k
dclamp c 0 dclamp
.model dclamp d is=1e-14
.end
