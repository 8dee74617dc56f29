# Worst setup and hold slack of a finished run at one Liberty view of sky130hd, loaded alone.
# FLOW_RESULTS=RUN/results/sky130hd/assure_lock_logic/base FLOW_VIEW=ss_n40C_1v60 openroad -no_init -exit flow/views.tcl
set view $::env(FLOW_VIEW)
set results $::env(FLOW_RESULTS)
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$view.lib

# ROUTED LAYOUT
# The SPEF is read after the SDC, because a load set after it is timed wrongly until it is read again.
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# SLACK
foreach side {max min} check {setup hold} {
  set paths [find_timing_paths -path_delay $side -sort_by_slack -group_path_count 1]
  puts "$view $check [sta::format_time [[lindex $paths 0] slack] 4]"
}
