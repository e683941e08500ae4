#------------------------------------------------------------------------------
# constraint.sdc  Timing constraints of vs_seq
#------------------------------------------------------------------------------

set period      400.0
set ph1_high    195.0
set port_budget [expr {0.2 * $period}]

# Clock
create_clock -name PH1 -period $period -waveform [list 0 $ph1_high] [get_ports PH1]
set_clock_uncertainty 0.2 [get_clocks PH1]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks PH1]
}

# Power-down input
# PD is asynchronous and is taken in only at the set pins of the two
# synchroniser flops. It is given an input delay on PH1, as if it came from a
# host register, so that the recovery and removal checks at those pins stay
# timed. PD_SYNC then releases the counter as ordinary PH1-domain data.
set_input_delay $port_budget -clock PH1 [get_ports PD]

# Outputs
set_output_delay $port_budget -clock PH1 [get_ports {PD_SYNC OTARST READY}]

# Drive and load
# Inputs come from kit inverters, and each output drives a few gate inputs
# in vs_clocks (10 fF estimate with wire).
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_4 -pin Y [get_ports {PH1 PD}]
set_load 0.010 [get_ports {PD_SYNC OTARST READY}]
