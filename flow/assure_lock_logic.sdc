source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name ref -period 31.25 [get_ports ref]

# fdiv at its fastest is the clamped ring maximum at ff over N = 16, 2353 MHz / 16 = 147.1 MHz (6.80 ns), from
# the blocks bench on the extracted ring. The period is rounded down to 6.75 ns, so that a ring a few MHz
# faster after the next extraction is still covered.
set fdiv_period 6.75
create_clock -name fdiv -period $fdiv_period [get_ports fdiv]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# PORT GROUPS
# Every input that is neither a clock nor listed as asynchronous belongs to the register bus, so a port
# added to the RTL is timed as a reference-domain input until it is listed here.
set asynchronous {track_lo track_hi range_lo range_hi phase_ok rst_n}
set register_bus {}
foreach port [all_inputs -no_clocks] {
  if {[get_name $port] ni $asynchronous} { lappend register_bus $port }
}

# PORT BUDGETS
# The register bus comes from flops on the reference and may take 30 % of the period outside the block.
# The outputs leave 30 % for the analog blocks and the read bus, so reg_addr to reg_rdata gets 40 %.
set period 31.25
set outside [at_mean_arrival ref]
set_input_delay  {*}$outside -max [expr {0.3 * $period}] $register_bus
set_input_delay  {*}$outside -min 0 $register_bus
set_output_delay {*}$outside -max [expr {0.3 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# ASYNCHRONOUS INPUTS
# The comparators, phase_ok and rst_n land only on synchroniser flops or on clear pins. Each keeps a
# bound of 5 ns to its first flop and has no hold or removal check.
set analog [get_ports $asynchronous]
set_input_delay {*}$outside 0 $analog
set_max_delay -ignore_clock_latency -from $analog 5.0
set_false_path -hold -from $analog

# CLOCK CROSSINGS
# The Gray counts cross between ref and fdiv through two-flop synchronisers, and the loss flag clears the
# reference-domain synchroniser. Each crossing keeps a bound of one fdiv period, so a Gray code settles
# before the next edge, and has no hold or removal check.
set_max_delay -ignore_clock_latency -from [get_clocks ref] -to [get_clocks fdiv] $fdiv_period
set_max_delay -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks ref] $fdiv_period
set_false_path -hold -from [get_clocks ref] -to [get_clocks fdiv]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks ref]
