# incilock_clkdiv constraints

set period 500.0
set io_share 0.2

# Clock from clk_out of the analog core
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {sel[*] rst_n}]
set_load 0.02 [get_ports clk_div]

# Input and output budgets
set_input_delay -clock clk -max [expr {$io_share * $period}] [get_ports {sel[*] rst_n}]
set_input_delay -clock clk -min 1.0 [get_ports {sel[*] rst_n}]
set_output_delay -clock clk -max [expr {$io_share * $period}] [get_ports clk_div]
set_output_delay -clock clk -min 0.0 [get_ports clk_div]

# Waive the removal check on rst_n, because a release close to a clk edge only delays the
# synchroniser's output by one cycle. Recovery stays timed against the input budget.
set_false_path -hold -from [get_ports rst_n]
