# sar_control at 1.6 MHz

current_design sar_control

set clk_period 625.0
create_clock -name clk -period $clk_period [get_ports clk]

# The chip's clock and row sync reach the column through a source resistance.
set_input_transition 1.0 [all_inputs]
set_load 0.005 [all_outputs]

set_input_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports start]
set_input_delay -min 0.0 -clock clk [get_ports start]

# The comparator is strobed on the falling edge and must decide within 250 ns.
set_input_delay -max 250.0 -clock clk -clock_fall [get_ports decision]
set_input_delay -min 0.0 -clock clk -clock_fall [get_ports decision]

set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# pd is asynchronous. Its release passes the two-flop synchroniser, and every other flop holds its
# reset value until the synchroniser's second stage rises, so recovery and removal are not timed.
set_input_delay 0.0 -clock clk [get_ports pd]
set_false_path -from [get_ports pd]

# gate_off comes from the analog gate detector, unclocked, and releases the DAC bits through
# gates alone. Each ns on this path is taken from the first trial's settling, so it gets 5 ns.
# OpenSTA takes the outputs' own output delay out of a max delay to them, so it is added back.
set_input_delay 0.0 -clock clk [get_ports gate_off]
set_max_delay [expr {0.2 * $clk_period + 5.0}] -from [get_ports gate_off] -to [get_ports {dac[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
