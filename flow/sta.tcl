#------------------------------------------------------------------------------
# sta.tcl  -  OpenSTA on the routed kavs_seq at one corner
#------------------------------------------------------------------------------
# Run by flow/run.sh, one OpenROAD process a corner, with one Liberty loaded:
#   KAVS_CORNER   slow or fast (its name only, for the printed lines)
#   KAVS_LIB      that corner's Liberty
#   KAVS_RESULTS  the flow's results folder (6_final.odb, 6_final.spef)
#   KAVS_SDC      flow/constraint.sdc, read with ::clock_tree_built set
#   KAVS_REPORT   the report file to write
# Prints "sta_<corner>_setup_ns = X", "sta_<corner>_hold_ns = X" and the
# count of timing endpoints; exits non-zero when a file is missing.

foreach v {KAVS_CORNER KAVS_LIB KAVS_RESULTS KAVS_SDC KAVS_REPORT} {
    if {![info exists ::env($v)]} { puts "sta.tcl: $v not set"; exit 1 }
}
set corner $::env(KAVS_CORNER)
set res    $::env(KAVS_RESULTS)
foreach f [list $::env(KAVS_LIB) $::env(KAVS_SDC) $res/6_final.odb $res/6_final.spef] {
    if {![file readable $f]} { puts "sta.tcl: $f missing"; exit 1 }
}

# ---- The routed block, its corner's cells and the flow's own extraction ----
read_liberty $::env(KAVS_LIB)
read_db $res/6_final.odb
read_spef $res/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(KAVS_SDC)

# ---- Reports: worst paths, then the figures ----
set rpt $::env(KAVS_REPORT)
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 4 > $rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 4 >> $rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $rpt
check_setup -verbose >> $rpt

# Worst slack over every setup-type (setup, recovery, output) and hold-type
# (hold, removal, output) check, in the SDC's units (ns); with no check at all
# it reads as a huge number, which run.sh refuses.
puts "sta_${corner}_setup_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "sta_${corner}_hold_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "sta_${corner}_endpoints = [sta::endpoint_count]"
set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set box   [$block getDieArea]
puts [format "sta_die_um = %.2f x %.2f" [expr {double([$box dx]) / $dbu}] [expr {double([$box dy]) / $dbu}]]
exit 0
