current_design mk_sequencer

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set host_inputs [get_ports {enroll authenticate keep_power rst_n}]
set host_outputs [get_ports {busy word[*] word_valid word_is_mask}]
set macro_outputs [get_ports {ce a[*] pwr_en preset skew_mode[*] skew[*] ref_en}]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# port delays count from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# host side
set_input_delay {*}$outside -max 4.0 $host_inputs
set_input_delay {*}$outside -min 0.5 $host_inputs
set_output_delay {*}$outside -max 4.0 $host_outputs
set_output_delay {*}$outside -min 0.0 $host_outputs

# macro read data: clock to Q of at most 5 ns, and at least 1 ns at the fast corner
set_input_delay {*}$outside -max 5.0 [get_ports {q[*]}]
set_input_delay {*}$outside -min 1.0 [get_ports {q[*]}]

# macro inputs: 2 ns of setup and of hold at the macro's rising edge
set_output_delay {*}$outside -max 2.0 $macro_outputs
set_output_delay {*}$outside -min -2.0 $macro_outputs

# vdda_ok comes from an analog detector and goes straight into a two-register synchroniser
set_max_delay 10.0 -from [get_ports vdda_ok] -ignore_clock_latency
set_false_path -hold -from [get_ports vdda_ok]
