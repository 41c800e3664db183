current_design howrip_trim

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# start and rst_n come from the digital side on the same clock; FLAG follows the comparator's
# rising-edge decision by a few ns and is read on the falling edge
set_input_delay -max [expr 0.2 * $period] -clock clk [get_ports {start rst_n}]
set_input_delay -min 0.0 -clock clk [get_ports {start rst_n}]
set_input_delay -max 10.0 -clock clk [get_ports flag]
set_input_delay -min 1.0 -clock clk [get_ports flag]
set_output_delay -max [expr 0.2 * $period] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [all_outputs]
