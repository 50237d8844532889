# worst slack of the routed block at each library corner, with the extracted parasitics
define_corners slow fast
foreach corner {slow fast} {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set setup 1e9
set hold 1e9
foreach corner {slow fast} {
    # the timer's own calls answer in seconds
    set corner_setup [expr {[sta::worst_slack_scene [sta::find_scene $corner] max] * 1e9}]
    set corner_hold [expr {[sta::worst_slack_scene [sta::find_scene $corner] min] * 1e9}]
    puts [format "corner %s: setup %.3f ns, hold %.3f ns" $corner $corner_setup $corner_hold]
    set setup [expr {min($setup, $corner_setup)}]
    set hold [expr {min($hold, $corner_hold)}]
}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]

# standard cells less fillers and tap cells
set logic 0
foreach instance [[ord::get_db_block] getInsts] {
    if {![regexp {fill|decap|tap} [[$instance getMaster] getName]]} { incr logic }
}
puts "cells = $logic"
