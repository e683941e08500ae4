#------------------------------------------------------------------------------
# seq_post_cts.tcl  Timing repair of vs_seq after the clock tree
#------------------------------------------------------------------------------

# SDC_FILE is unset by this step, so the flow passes its own copy.
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
