current_design fll_ctrl

# times in ps, loads in fF
set ref_period 4000
set div_period [expr {1e6 / 440.0}]

create_clock -name ref -period $ref_period [get_ports clk]
create_clock -name div -period $div_period [get_ports div]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

set_input_delay [expr {$ref_period * 0.2}] -clock ref [get_ports m*]
set_output_delay [expr {$ref_period * 0.2}] -clock ref [all_outputs]

# the gray count crosses into ref through two flops: its bits may differ in delay by less than a div period
set_max_delay -ignore_clock_latency $div_period -from [get_clocks div] -to [get_clocks ref]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref]

# en_core clears the div counter, and releases it only while the divider is stopped
set_max_delay -ignore_clock_latency $div_period -from [get_clocks ref] -to [get_clocks div]
set_false_path -hold -from [get_clocks ref] -to [get_clocks div]

# asynchronous inputs, each into a two-flop synchroniser
set asynchronous_inputs [get_ports {rst_n en vc_high vc_low}]
set_max_delay $div_period -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
