# port buffers on the mapped sar_control
set pdk $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
read_lef $pdk/lef/sg13g2_tech.lef
read_lef $pdk/lef/sg13g2_stdcell.lef
read_liberty build/logic/typical.lib
read_verilog build/logic/sar_control_synth.v
link_design sar_control
buffer_ports -buffer_cell sg13g2_buf_1
write_verilog build/logic/sar_control_mapped.v
