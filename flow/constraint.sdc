# Trim register constraints

# The trim interface is slow, so 20 ns leaves every path a wide margin.
set period 20.0
set io_share 0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Data ports
set data_inputs [get_ports {load code_in[*] rng_in}]
set data_outputs [get_ports {code[*] rng}]
set_input_delay [expr {$period * $io_share}] -clock clk $data_inputs
set_output_delay [expr {$period * $io_share}] -clock clk $data_outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $data_inputs [get_ports rst_n]]
set_load 0.02 $data_outputs

# rst_n is asynchronous to clk. Its input delay of zero only gives the bound below a reference,
# and that bound of half a period to every register is its timing. The removal check is dropped
# because the reset has no hold relation to the clock.
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
