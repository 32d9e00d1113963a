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

# The two clocks are unrelated. Every crossing passes a two-flop synchroniser, or is a count
# that the handshake holds still while clk_ref reads it, so no path between them is timed.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks osc_clk]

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
# rst_n is budgeted like the other inputs. Its path into osc_clk's reset synchroniser falls
# under the clock groups.
set outside [at_mean_arrival clk_ref]
set_input_delay {*}$outside -max 4.0 $inputs
set_input_delay {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max 4.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
