# banlo_selftest: timing constraints for the OpenROAD flow and its slack check.
# Units are the Liberty's: ns and pF.
current_design banlo_selftest

# REFCLK, 32 MHz: the window and compare domain.
set ref_period 31.25
# DIV16, the counter's clock: f(127)/16 at ff_cold is about 175 MHz, 5.0 ns.
set div_period 5.0
# Ports are timed against REFCLK; each has this share of the period outside.
set io_pct 0.20

create_clock -name refclk -period $ref_period [get_ports refclk]
create_clock -name div16  -period $div_period [get_ports div16]
# Clock jitter and skew budget beyond the built tree.
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# The two clocks are asynchronous: only 2-flop synchronised flags and a count
# that has stopped before it is read cross between them.
set_clock_groups -asynchronous -group [get_clocks refclk] -group [get_clocks div16]

# Inputs come from the same REFCLK-domain control as the outputs go to.
set data_inputs [get_ports {rst_n test pll_code[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports {refclk div16}]
set_input_delay  -max [expr {$ref_period * $io_pct}] -clock refclk $data_inputs
set_input_delay  -min [expr {$ref_period * $io_pct * 0.1}] -clock refclk $data_inputs
set_output_delay -max [expr {$ref_period * $io_pct}] -clock refclk [all_outputs]
# A negative -min is the receiver's hold time: 10% of the budget after the edge.
set_output_delay -min [expr {-$ref_period * $io_pct * 0.1}] -clock refclk [all_outputs]
# Outputs drive the bank drivers' inputs and a short route: 10 fF.
set_load 0.010 [all_outputs]

# The specification's 5% derate, early and late, on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
