current_design fuse_seq32

# CLOCK
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# The outputs drive the input buffers of fuse_bank32. read, prog and vpp_ok go to synchronisers and dout
# is sampled a cycle after the latch has closed, yet all are timed as plain synchronous inputs. vpp_ok
# also gates pgm without a register, so that path is timed from the input delay to the output delay.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]
set_input_delay [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
