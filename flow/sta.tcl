# bigstrobe ctrl routed timing at one corner

# design at one corner
read_liberty $::env(CTRL_LIBERTY)
read_verilog $::env(CTRL_NETLIST)
link_design bigstrobe_ctrl

# Read the SDC ahead of the SPEF, because a port load set after the parasitics is timed
# wrongly until they are read again.
set ::clock_tree_built 1
source $::env(CTRL_SDC_FILE)
read_spef $::env(CTRL_SPEF)

# 5% derate, set here as well as in the SDC
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# write the worst paths
set report $::env(CTRL_REPORT)
set channel [open $report w]
puts $channel "== corner $::env(CTRL_CORNER) [file tail $::env(CTRL_LIBERTY)]"
puts $channel "== setup"
close $channel
report_checks -path_delay max -group_path_count 10 -digits 4 >> $report

set channel [open $report a]
puts $channel "== hold"
close $channel
report_checks -path_delay min -group_path_count 10 -digits 4 >> $report

set channel [open $report a]
puts $channel "== end"
close $channel
