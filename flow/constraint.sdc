# tdsense_ctrl constraints

source /opt/signoff/sdc.tcl

current_design tdsense_ctrl

# Clock, 32 slots of a 115 kHz heater period
set clk_period 271.739
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Derate every cell and net by 5% each way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set inputs [get_ports {rst_n enable periods[*] bs}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

# Port delays from the mean clock arrival at the registers
set outside [at_mean_arrival clk]

# bs is the comparator's latch, which settles well within the slot after the strobe and is sampled at
# the start of the next slot, so half a period is a safe budget.
set_input_delay {*}$outside -max [expr {0.5 * $clk_period}] [get_ports bs]
set_input_delay {*}$outside -min 0.0 [get_ports bs]

# Outputs feed buffers of the analog blocks and the user's registers on clk
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# enable is asynchronous and enters a two-register synchroniser. Bound its delay and drop its hold check.
set_input_delay {*}$outside 0.0 [get_ports enable]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports enable]
set_false_path -hold -from [get_ports enable]

# rst_n is asynchronous. Every register keeps its reset value for two cycles after release, because
# awake comes from the synchroniser, so the release needs no recovery check and only a bound.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# periods is static while a conversion runs and is only read at a conversion's start
set_input_delay {*}$outside 0.0 [get_ports {periods[*]}]
set_max_delay 50.0 -ignore_clock_latency -from [get_ports {periods[*]}]
set_false_path -hold -from [get_ports {periods[*]}]
