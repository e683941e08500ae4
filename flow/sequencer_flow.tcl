#------------------------------------------------------------------------------
# sequencer_flow.tcl  Stock OpenROAD flow and sign-off timing of vs_seq
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] seq_parse.tcl]

proc fail {message} {
    puts stderr "sequencer flow: $message"
    exit 1
}

proc read_text {file} {
    if {![file readable $file]} {
        fail "missing $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name is not set to a folder"
    }
}
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
if {![info exists env(SIGNOFF_NETLIST)] || ![file readable $env(SIGNOFF_NETLIST)]} {
    fail "SIGNOFF_NETLIST does not name a readable file"
}

set root    [pwd]
set gates   $root/build/seq/vs_seq.v
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)/flow
} else {
    set work $root/build/seq_flow
}
set results $work/results/sky130hd/vs_seq/base
set logs    $work/logs/sky130hd/vs_seq/base
set lib_dir $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners [dict create \
    slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib \
    fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib]

# Netlist under test
# The gate netlist goes through the flow only if its cells and connections
# are those of the vs_seq subcircuit that the transistor benches simulate.
set netlist [read_text $env(SIGNOFF_NETLIST)]
set verilog [read_text $gates]
if {[catch {
    set spice_cell   [seq::spice_instances $netlist vs_seq]
    set headers      [seq::subckt_headers $netlist]
    set verilog_cell [seq::verilog_instances $verilog vs_seq]
} message]} {
    fail "netlist comparison: $message"
}
set differences [seq::compare_netlists $spice_cell $headers $verilog_cell]
if {[llength $differences] > 0} {
    foreach difference $differences {
        puts stderr "sequencer flow: $difference"
    }
    fail "$env(SIGNOFF_NETLIST) and $gates differ in [llength $differences] places"
}
puts "netlist: [dict size [dict get $spice_cell instances]] instances of vs_seq match $gates"

# Flow
# Every run starts from an empty folder, so no result of an earlier netlist or
# configuration is reused. The checked netlist replaces synthesis.
file delete -force $work
file mkdir $work
set channel [open $work/vs_seq.v w]
puts -nonewline $channel $verilog
close $channel
set env(TMPDIR) /tmp
if {[catch {exec make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
                WORK_HOME=$work NUM_CORES=2 SYNTH_NETLIST_FILES=$work/vs_seq.v >& $work/flow.log}]} {
    fail "the flow stopped, see $work/flow.log"
}
if {[read_text $results/1_2_yosys.v] ne $verilog} {
    fail "the flow did not start from the checked netlist, see $results/1_2_yosys.v"
}

# Routing
set route_violations [seq::route_violations [read_text $logs/5_2_route.json]]

# Timing, one corner a session
# The routed database and its extracted parasitics are timed against the
# project's SDC with a 5 % derate on cells and nets.
set slack [dict create]
dict for {corner liberty} $corners {
    set env(SEQ_ODB)  $results/6_final.odb
    set env(SEQ_SPEF) $results/6_final.spef
    set env(SEQ_LIB)  $liberty
    set env(SEQ_SDC)  $root/flow/constraint.sdc
    set log $work/sta_$corner.log
    if {[catch {exec openroad -no_init -exit $root/flow/seq_sta.tcl >& $log}]} {
        fail "timing at the $corner corner did not run, see $log"
    }
    set report [read_text $log]
    if {[regexp -line {^(Warning|Error|\[WARNING|\[ERROR).*} $report line]} {
        fail "timing at the $corner corner: $line"
    }
    dict set slack setup_$corner [seq::worst_slack $report max]
    dict set slack hold_$corner  [seq::worst_slack $report min]
}

# Figures
puts "route_violations = $route_violations"
foreach corner {slow fast} {
    puts [format "setup_slack_%s_ns = %.3f" $corner [dict get $slack setup_$corner]]
    puts [format "hold_slack_%s_ns = %.3f"  $corner [dict get $slack hold_$corner]]
}
