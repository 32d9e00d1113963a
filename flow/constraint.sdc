source /opt/signoff/sdc.tcl

# CLOCKS
# clk_ref is the production tester's reference, constrained at 50 MHz for margin. osc_clk is
# the oscillator, whose fastest corner runs at about 48 MHz.
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]
create_clock -name osc_clk -period 20.0 [get_ports osc_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# CLOCK CROSSINGS
# The two clocks are unrelated, and the only paths between them end at the first flop of a
# synchroniser (gate_sync, osc_reset from rst_n, ack_sync, ready_sync) or at count_q, which
# loads the count two reference cycles after the count last moved. No comparison reads the
# osc_clk counter. Each of these paths is held to one reference period of wire and logic, so
# the synchronisers keep their resolution time and count_q sees a settled count. Hold has no
# meaning between unrelated edges and is not checked.
set_max_delay 20.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks osc_clk]
set_max_delay 20.0 -ignore_clock_latency -from [get_clocks osc_clk] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks osc_clk]
set_false_path -hold -from [get_clocks osc_clk] -to [get_clocks clk_ref]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ELECTRICAL
set inputs [get_ports {rst_n start target[*] window[*]}]
set outputs [all_outputs]
set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

# PORTS
# Budgets are 20 % of the period, counted from the mean clock arrival at the registers.
# rst_n is budgeted like the other inputs. Its path into osc_clk's reset synchroniser is one
# of the crossings above.
set outside [at_mean_arrival clk_ref]
set_input_delay {*}$outside -max 4.0 $inputs
set_input_delay {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max 4.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
