# gastrel routed slack at one corner

# Load one corner's Liberty, the final layout and its parasitics
foreach lib $::env(GASTREL_LIBS) { read_liberty $lib }
read_db $::env(GASTREL_RESULTS)/6_final.odb
read_spef $::env(GASTREL_RESULTS)/6_final.spef

# Constrain as after the tree, recovery and removal included
set sta_recovery_removal_checks_enabled 1
set ::clock_tree_built 1
source $::env(GASTREL_SDC)
set_propagated_clock [all_clocks]

# Report every annotated net and both sides
report_parasitic_annotation
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
foreach side {max min} {
  set slack [sta::worst_slack_cmd $side]
  if {$slack > 1e-6} { error "no constrained $side path: worst slack $slack" }
  puts [format "worst_%s_slack_ps = %.1f" $side [sta::time_sta_ui $slack]]
}

# Count signal nets with two or more pins and no routed wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted_nets = $unrouted"
