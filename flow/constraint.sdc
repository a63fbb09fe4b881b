current_design rovelle_clkgen

# CLOCK
set period 833.33
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# rst_n is released in step with clk upstream, so its recovery and removal are timed like band.
set inputs [get_ports {rst_n band}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0 $inputs

# pd comes from outside clk's domain and only sets the two synchroniser flip-flops, whose release is timed.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports pd]
set_false_path -from [get_ports pd]

# OUTPUTS
# Each phase feeds one minimum inverter of the phase buffer and its wire.
set outputs [get_ports {ph1 ph2 ph1e ph2e}]
set_load 0.01 $outputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0 $outputs
