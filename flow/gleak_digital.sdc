source /opt/signoff/sdc.tcl

set period 195.3125
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set inputs [get_ports {wake rst_n y1 y2 bypass}]
set to_modulator [get_ports {en rst_int cal dith}]
set to_host [get_ports {ready k[*] offset[*] dout[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set outside [at_mean_arrival clk]

# y1 and y2 change between the strobe after the fall of phi1e, near mid-period, and the
# comparator's decision at most 5 ns later
set_input_delay {*}$outside -min 80 [get_ports {y1 y2}]
set_input_delay {*}$outside -max 120 [get_ports {y1 y2}]

# the host launches bypass and takes k and dout on its own copy of clk, with 40 % of the
# period on each side, so a path from bypass straight to k keeps a fifth
set host [expr {0.4 * $period}]
set_input_delay {*}$outside -min 0 [get_ports bypass]
set_input_delay {*}$outside -max $host [get_ports bypass]

# wake and rst_n have no relation to clk and their release is synchronised in the logic, so
# they get half a period against recovery and setup, and no removal or hold check
set_input_delay {*}$outside -max [expr {$period / 2}] [get_ports {wake rst_n}]
set_false_path -hold -from [get_ports {wake rst_n}]

# the modulator's controls settle within 40 ns of the edge, well ahead of the fall of phi1e
set_output_delay {*}$outside -min 0 $to_modulator
set_output_delay {*}$outside -max [expr {$period - 40}] $to_modulator

set_output_delay {*}$outside -min 0 $to_host
set_output_delay {*}$outside -max $host $to_host
