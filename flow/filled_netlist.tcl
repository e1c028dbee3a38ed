# routed netlist with its fill cells, which the flow's own 6_final.v leaves out
read_db $::env(RESULTS)/6_final.odb
write_verilog $::env(WORK)/sar_control_filled.v
