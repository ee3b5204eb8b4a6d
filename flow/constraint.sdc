# rq_ctrl: the reference clock and the divided clock
# Port delays count from each clock's mean arrival at its registers once the tree is built
# (at_mean_arrival); flow/post_cts.tcl sets ::clock_tree_built and reads this file again then.
source /opt/signoff/sdc.tcl

# 8 ns for both: the reference reaches 102 MHz, and the out-of-range case runs it at 125 MHz;
# the divided clock follows the reference once locked.
set period 8.0
create_clock -name clk_ref -period $period [get_ports clk_ref]
create_clock -name div_clk -period $period [get_ports div_clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# driven by a four-times buffer, each output loading 10 fF
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The register bus is in the reference domain, and so are the outputs, which the reference domain
# owns (the watchdog's flag gates four of them on the way out: that path is timed too). vlo and
# vhi come from the window comparators, amphi from rq_amp's comparator, phok from rq_pfd, and
# rst_n is released through the reset synchronisers; their first stages are timed like the bus,
# not cut.
set inputs [all_inputs -no_clocks]
set ref [at_mean_arrival clk_ref]
set_input_delay {*}$ref -max 2.0 $inputs
set_input_delay {*}$ref -min 0.1 $inputs
set_output_delay {*}$ref -max 2.0 [all_outputs]
set_output_delay {*}$ref -min 0.0 [all_outputs]

# The crossings: into the first stage of each synchroniser between the two clock domains, and
# nothing else. The names are the registers' leaf pins as synthesis names them.
# The two Gray counts get one period of data path, clock latency ignored, and no hold check: their
# bits must arrive within one sample of each other, or a sample could read a code that is neither
# the old count nor the new one. A false path would bound none of them.
# the divided count into the reference domain, sampled on clk_ref's falling edge (gray_first)
set_max_delay -ignore_clock_latency -from [get_clocks div_clk] -to [get_pins {gray_first*/D}] $period
set_false_path -hold -from [get_clocks div_clk] -to [get_pins {gray_first*/D}]
# the reference count into the watchdog in the divided domain (ref_first)
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to [get_pins {ref_first*/D}] $period
set_false_path -hold -from [get_clocks clk_ref] -to [get_pins {ref_first*/D}]
# the watchdog's lost-reference flag into the reference domain (lost_pipe[0])
set_false_path -from [get_clocks div_clk] -to [get_pins {lost_pipe[0]*/D}]
