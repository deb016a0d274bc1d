current_design biera_ctrl

# bench clock, 20 MHz with 1 ns edges
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparator decisions, the reset and the host's mode pins arrive 10 ns after the edge. lp and en
# pass a synchroniser, so their timing only guards its first flip-flop
set inputs [get_ports {cmp[*] rst_n lp en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 $inputs
set_input_delay -clock clk 10.0 $inputs

# every switch control must be valid 5 ns after its edge. Each output drives a driver chain in
# the analog block through about 50 fF of wire and gate.
set_load 0.05 [all_outputs]
set_output_delay -clock clk -max [expr {$period - 5.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
