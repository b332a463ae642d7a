yosys -import
set liberty $::env(LIBERTY)
set out $::env(OUT)

# the kit's cells as blackboxes, so the routed netlist is read as it is
read_liberty -lib $liberty
read_verilog $out/routed.v
hierarchy -top wakeseq
write_json $out/routed.json
