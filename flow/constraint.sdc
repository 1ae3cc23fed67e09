current_design march_c_bist

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set macro_inputs [get_ports {sram_cs sram_we sram_a[*] sram_d[*]}]
set macro_outputs [get_ports {sram_q[*]}]
set host_inputs [get_ports {start rst_n}]
set host_outputs [get_ports {busy done fail fail_addr[*] fail_bit[*]}]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# port delays count from the mean clock arrival at the registers once the tree is built,
# because the macro and the host registers are clocked from the same balanced tree
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# macro pins, setup 0.4 ns and hold 0.05 ns
set_output_delay {*}$outside -max 0.4 $macro_inputs
set_output_delay {*}$outside -min -0.05 $macro_inputs

# macro read data, valid by the 5 ns access limit. Q holds its last value until a read's sense
# amplifier fires, which is after the clock edge at every corner, so the earliest change is taken
# at the edge with no credit for the fast corners' shorter access.
set_input_delay {*}$outside -max 5.0 $macro_outputs
set_input_delay {*}$outside -min 0.0 $macro_outputs

# host registers, 30% of the period outside. rst_n is asserted asynchronously and released by
# the host's reset synchroniser, so its release is timed like start.
set_input_delay {*}$outside -max 3.0 $host_inputs
set_input_delay {*}$outside -min 0.0 $host_inputs
set_output_delay {*}$outside -max 3.0 $host_outputs
set_output_delay {*}$outside -min 0.0 $host_outputs
