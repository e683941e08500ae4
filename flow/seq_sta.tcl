#------------------------------------------------------------------------------
# seq_sta.tcl  Sign-off timing of the routed vs_seq at one corner
#------------------------------------------------------------------------------

foreach name {SEQ_ODB SEQ_SPEF SEQ_LIB SEQ_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        error "$name is not a readable file"
    }
}

# Load
read_liberty $::env(SEQ_LIB)
read_db      $::env(SEQ_ODB)
read_spef    $::env(SEQ_SPEF)

set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Checks
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
