current_design sequencer

# CLOCK
# 4 MHz video clock, the faster of the two modes
set period 250.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The comparators change thermo only after a strobe, which clkgen starts from the change of
# the phase-state word and ends within the 40 ns boundary. thermo is never read at an edge
# that strobes, so these budgets are loose on both sides.
set thermo_ports [get_ports {thermo[*]}]
set_input_delay -clock clk -max 50.0 $thermo_ports
set_input_delay -clock clk -min 2.0 $thermo_ports

# rst_n is released near the falling clock edge.
set_input_delay -clock clk -max [expr {0.6 * $period}] [get_ports rst_n]
set_input_delay -clock clk -min [expr {0.4 * $period}] [get_ports rst_n]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# OUTPUTS
# The phase-state word drives clkgen's input inverters, and code and done the column bus.
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]
