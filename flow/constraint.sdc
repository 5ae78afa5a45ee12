# CLOCKS
create_clock -name clk -period 20.0 [get_ports clk]

# The discriminator's hold-off keeps hit high for at least 10 ns and blocks a new edge
# for 40 ns. This waveform carries both into the capture flop's pulse-width checks.
create_clock -name hit -period 40.0 -waveform {0 10} [get_ports hit]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# REGISTERED PORTS
# These ports meet registers on clk outside the block, so their budgets count from the
# mean clock arrival once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set registered [get_ports {rst_n thr_load thr_code* thr_large n_inject* code_start* code_stop* code_step*}]

set_input_delay {*}$outside -max 4.0 $registered
set_input_delay {*}$outside -min 0.0 $registered
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ASYNCHRONOUS CROSSINGS
# The captured hit and test_en enter clk through two-flop synchronisers, and the clear and
# rst_n leave clk for the capture flop's reset. A clock group would drop these paths, so
# each is bounded to half a clk period, datapath only, and its hold check is cut. The zero
# input delay only gives test_en a start for its bound.
set crossing_ns 10.0

set_input_delay 0.0 -clock clk [get_ports test_en]
set_max_delay $crossing_ns -ignore_clock_latency -from [get_ports test_en]
set_false_path -hold -from [get_ports test_en]

set_max_delay $crossing_ns -ignore_clock_latency -from [get_clocks hit] -to [get_clocks clk]
set_false_path -hold -from [get_clocks hit] -to [get_clocks clk]

set_max_delay $crossing_ns -ignore_clock_latency -from [get_clocks clk] -to [get_clocks hit]
set_false_path -hold -from [get_clocks clk] -to [get_clocks hit]
