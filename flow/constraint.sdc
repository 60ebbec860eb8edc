# redramp trim engine: 50 MHz system clock
current_design redramp_trim

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Cell and net derates, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set data_inputs [get_ports {rst_n start target[*]}]
set data_outputs [get_ports {trim[*] busy done fail}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n start osc_clk target[*]}]
set_load 0.010 $data_outputs

set_input_delay -clock clk -max 4.0 $data_inputs
set_input_delay -clock clk -min 1.0 $data_inputs
set_output_delay -clock clk -max 4.0 $data_outputs
set_output_delay -clock clk -min 0.0 $data_outputs

# osc_clk is the oscillator's CLK, asynchronous to clk. It only reaches the first stage of a
# two-flop synchroniser, so we time no path from it.
set_false_path -from [get_ports osc_clk]
