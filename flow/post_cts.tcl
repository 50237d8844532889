# timing repair after the tree, with the port budgets taken from the built tree
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
estimate_parasitics -placement

# the 512 rotating registers each need a hold buffer or two at the fast corner, more than the stock 20 % allows
repair_timing -setup_margin 0 -hold_margin $::env(HOLD_SLACK_MARGIN) -max_buffer_percent 60 -repair_tns 100 \
    -match_cell_footprint -verbose
detailed_placement
check_placement -verbose
