#------------------------------------------------------------------------------
# seq_flow.test  Parsers and checks of the sequencer benches
#------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow seq_parse.tcl]
source [file join $here cases seq_record.tcl]

proc case_text {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

set stage_ports {PH1 PD PD_SYNC OTARST READY VDD VSS}

#------------------------------------------------------------------------------
# CDL port order
#------------------------------------------------------------------------------
test seq-cdl-order-1 {continued header comes out in the stage order} -body {
    set text [seq::subckt_reorder [case_text seq_cdl_alphabetical.cdl] vs_seq $stage_ports]
    regexp -all -inline -line {^\.SUBCKT.*$} $text
} -result {{.SUBCKT vs_seq PH1 PD PD_SYNC OTARST READY VDD VSS}}

test seq-cdl-order-2 {instance lines are kept as written} -body {
    set text [seq::subckt_reorder [case_text seq_cdl_alphabetical.cdl] vs_seq $stage_ports]
    regexp -all -line {^X} $text
} -result 3

test seq-cdl-order-3 {a missing supply port fails} -body {
    seq::subckt_reorder [case_text seq_cdl_missing_supply.cdl] vs_seq $stage_ports
} -returnCodes error -match glob -result {ports of vs_seq are*}

test seq-cdl-order-4 {a netlist without the cell fails} -body {
    seq::subckt_reorder [case_text seq_cdl_alphabetical.cdl] vs_clocks $stage_ports
} -returnCodes error -result {found 0 .SUBCKT lines for vs_clocks}

test seq-cdl-order-5 {the make step writes the stage order} -body {
    set out [makeFile {} seq_cdl_order.cdl]
    exec tclsh [file join $here .. flow cdl_ports.tcl] \
        [file join $here cases seq_cdl_alphabetical.cdl] $out
    set channel [open $out r]
    set text [read $channel]
    close $channel
    regexp -all -inline -line {^\.SUBCKT.*$} $text
} -cleanup {
    removeFile seq_cdl_order.cdl
} -result {{.SUBCKT vs_seq PH1 PD PD_SYNC OTARST READY VDD VSS}}

test seq-cdl-order-6 {the make step stops on a missing port} -body {
    set out [file join [temporaryDirectory] seq_cdl_bad.cdl]
    list [catch {exec tclsh [file join $here .. flow cdl_ports.tcl] \
        [file join $here cases seq_cdl_missing_supply.cdl] $out}] [file exists $out]
} -result {1 0}

#------------------------------------------------------------------------------
# Simulation logs
#------------------------------------------------------------------------------
test seq-simulation-1 {passing run gives zero failures} -body {
    seq::simulation_count [case_text seq_tb_pass.log] failures checks
} -result 0

test seq-simulation-2 {failing run gives its count} -body {
    seq::simulation_count [case_text seq_tb_fail.log] failures checks
} -result 7

test seq-simulation-3 {run that never reached finish fails} -body {
    seq::simulation_count [case_text seq_tb_stopped.log] failures checks
} -returnCodes error -match glob -result {*did not reach*}

test seq-simulation-4 {run with no checks fails} -body {
    seq::simulation_count [case_text seq_tb_no_checks.log] failures checks
} -returnCodes error -match glob -result {*no checks*}

test seq-simulation-5 {missing figure fails} -body {
    seq::simulation_count [case_text seq_tb_pass.log] unknown_outputs checks
} -returnCodes error -result {figure unknown_outputs found 0 times}

test seq-figure-1 {non-numeric figure fails} -body {
    seq::figure "failures = nan\n" failures
} -returnCodes error -match glob -result {*not a number*}

#------------------------------------------------------------------------------
# Flow reports
#------------------------------------------------------------------------------
test seq-route-1 {final violation count, not an iteration's} -body {
    seq::route_violations [case_text seq_route_metrics.json]
} -result 3

test seq-route-2 {metrics without the count fail} -body {
    seq::route_violations [case_text seq_route_metrics_no_count.json]
} -returnCodes error -match glob -result {*hold no*}

test seq-route-3 {truncated metrics fail} -body {
    seq::route_violations [case_text seq_route_metrics_truncated.json]
} -returnCodes error -result {route metrics are not JSON}

test seq-slack-1 {setup slack is the max line} -body {
    seq::worst_slack [case_text seq_sta_slow.log] max
} -result 317.0977

test seq-slack-2 {hold slack is the min line} -body {
    seq::worst_slack [case_text seq_sta_slow.log] min
} -result 0.7660

test seq-slack-3 {infinite slack of an unconstrained design fails} -body {
    seq::worst_slack [case_text seq_sta_unconstrained.log] max
} -returnCodes error -match glob -result {*not a finite number*}

test seq-slack-4 {missing hold line fails} -body {
    seq::worst_slack [case_text seq_sta_no_hold.log] min
} -returnCodes error -result {worst min slack found 0 times}

test seq-slack-5 {negative slack is read with its sign} -body {
    seq::worst_slack "worst slack min -0.0420\n" min
} -result -0.0420

#------------------------------------------------------------------------------
# SPICE subcircuits
#------------------------------------------------------------------------------
test seq-subckt-1 {a kit cell is copied whole, continued header included} -body {
    seq::subckt_block [case_text seq_netlist.spice] sky130_fd_sc_hd__dfstp_1
} -result {.subckt sky130_fd_sc_hd__dfstp_1 CLK D SET_B VGND VNB VPB
+ VPWR Q
.ends sky130_fd_sc_hd__dfstp_1
}

test seq-subckt-2 {a cell that the netlist lacks fails} -body {
    seq::subckt_block [case_text seq_netlist.spice] sky130_fd_sc_hd__inv_4
} -returnCodes error -result {found 0 definitions of sky130_fd_sc_hd__inv_4}

test seq-subckt-3 {a cell without .ends fails} -body {
    seq::subckt_block [string map {".ends sky130_fd_sc_hd__conb_1" ""} \
        [case_text seq_netlist.spice]] sky130_fd_sc_hd__conb_1
} -returnCodes error -result {subcircuit sky130_fd_sc_hd__conb_1 has no .ends}

test seq-subckt-4 {headers are read across continuation lines} -body {
    dict get [seq::subckt_headers [case_text seq_netlist.spice]] sky130_fd_sc_hd__dfstp_1
} -result {CLK D SET_B VGND VNB VPB VPWR Q}

test seq-subckt-5 {a cell defined twice fails} -body {
    set text [case_text seq_netlist.spice]
    seq::subckt_headers "$text\n.subckt sky130_fd_sc_hd__conb_1 LO\n.ends\n"
} -returnCodes error -result {subcircuit sky130_fd_sc_hd__conb_1 is defined twice}

test seq-subckt-6 {instances of vs_seq, continued line included} -body {
    set cell [seq::spice_instances [case_text seq_netlist.spice] vs_seq]
    list [dict get $cell ports] [dict keys [dict get $cell instances]] \
        [dict get $cell instances _26_]
} -result {{PH1 PD PD_SYNC OTARST READY VDD VSS} {_10_ _12_ _25_ _26_ _27_} {sky130_fd_sc_hd__dfstp_1 {PH1 _09_ _01_ VSS VSS VDD VDD sync_first}}}

test seq-subckt-7 {a device inside vs_seq fails} -body {
    seq::spice_instances [string map {".ends vs_seq" "C1 PD VSS 1f\n.ends vs_seq"} \
        [case_text seq_netlist.spice]] vs_seq
} -returnCodes error -result {vs_seq holds 'C1', which is not a cell instance}

test seq-subckt-8 {vs_seq without .ends fails} -body {
    seq::spice_instances [string map {".ends vs_seq" ""} [case_text seq_netlist.spice]] vs_seq
} -returnCodes error -result {subcircuit vs_seq has no .ends}

test seq-subckt-9 {a netlist without vs_seq fails} -body {
    seq::spice_instances [case_text seq_cdl_alphabetical.cdl] vs_seq_top
} -returnCodes error -result {found 0 .subckt lines for vs_seq_top}

#------------------------------------------------------------------------------
# Gate-level Verilog
#------------------------------------------------------------------------------
test seq-verilog-1 {ports, instances and an open pin} -body {
    set cell [seq::verilog_instances [case_text seq_netlist.v] vs_seq]
    list [dict get $cell ports] [dict size [dict get $cell instances]] \
        [dict get $cell instances _27_]
} -result {{PH1 PD PD_SYNC OTARST READY} 5 {sky130_fd_sc_hd__conb_1 {LO _09_}}}

test seq-verilog-2 {an assignment fails} -body {
    seq::verilog_instances [string map {"endmodule" "  assign READY = PD;\nendmodule"} \
        [case_text seq_netlist.v]] vs_seq
} -returnCodes error -result {module vs_seq holds an assignment: assign READY = PD}

test seq-verilog-3 {a garbled connection fails} -body {
    seq::verilog_instances [string map {".Y(OTARST)" "Y(OTARST)"} \
        [case_text seq_netlist.v]] vs_seq
} -returnCodes error -result {instance _10_: unread connections 'Y(OTARST)'}

test seq-verilog-4 {a file without the module fails} -body {
    seq::verilog_instances [case_text seq_netlist.v] vs_clocks
} -returnCodes error -result {found 0 modules vs_clocks}

#------------------------------------------------------------------------------
# SPICE against gate-level Verilog
#------------------------------------------------------------------------------
proc compare_cases {args} {
    set spice [string map $args [case_text seq_netlist.spice]]
    seq::compare_netlists [seq::spice_instances $spice vs_seq] [seq::subckt_headers $spice] \
        [seq::verilog_instances [case_text seq_netlist.v] vs_seq]
}

test seq-compare-1 {matching netlists give no difference} -body {
    compare_cases
} -result {}

test seq-compare-2 {another cell type is caught} -body {
    compare_cases "_01_ sky130_fd_sc_hd__clkinv_1" "_01_ sky130_fd_sc_hd__clkinv_2"
} -result {{instance _12_ is sky130_fd_sc_hd__clkinv_2 in SPICE, sky130_fd_sc_hd__clkinv_1 in Verilog}}

test seq-compare-3 {a missing instance is caught} -body {
    compare_cases "X_27_" "*X_27_"
} -result {{instance _27_ is missing from the SPICE netlist}}

test seq-compare-4 {swapped nets are caught} -body {
    compare_cases "X_25_ PH1 sync_first _01_" "X_25_ PH1 _01_ sync_first"
} -result {{instance _25_ pin D is on _01_ in SPICE, on 'sync_first' in Verilog} {instance _25_ pin SET_B is on sync_first in SPICE, on '_01_' in Verilog}}

test seq-compare-5 {a supply pin on the wrong rail is caught} -body {
    compare_cases "X_10_ READY VSS VSS VDD VDD" "X_10_ READY VSS VSS VDD VSS"
} -result {{instance _10_ supply pin VPWR is on VSS}}

test seq-compare-6 {a pin open in Verilog but tied in SPICE is caught} -body {
    compare_cases "_unconnected_0" "PD"
} -result {{instance _27_ pin HI is on PD in SPICE and open in Verilog}}

test seq-compare-7 {a missing port is caught} -body {
    compare_cases "OTARST READY VDD VSS" "OTARST VDD VSS"
} -match glob -result {{ports {PH1 PD PD_SYNC OTARST VDD VSS} against *}}

test seq-compare-8 {the flow bench stops before the flow on a differing netlist} -setup {
    set work [file join [temporaryDirectory] seq_flow_mismatch]
    file mkdir [file join $work build seq]
    file copy -force [file join $here cases seq_netlist.v] [file join $work build seq vs_seq.v]
    set spice [file join $work cells.spice]
    set channel [open $spice w]
    puts $channel [string map {"X_25_ PH1 sync_first _01_" "X_25_ PH1 _01_ sync_first"} \
        [case_text seq_netlist.spice]]
    close $channel
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_NETLIST) $spice
    set ::env(SIGNOFF_DIR) $work
    set directory [pwd]
    cd $work
} -body {
    list [catch {exec tclsh [file join $here .. flow sequencer_flow.tcl] 2>@1} output] \
        [lsearch -inline -all -glob [split $output \n] "*differ in*"] \
        [file exists [file join $work flow]]
} -cleanup {
    cd $directory
    unset -nocomplain ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_DIR)
    array set ::env $saved
    file delete -force $work
} -match glob -result {1 {{sequencer flow: * differ in 2 places}} 0}

#------------------------------------------------------------------------------
# Transistor-level records
#------------------------------------------------------------------------------
set record_columns {time v(ph1) v(pd) v(pd_sync) v(ready) v(otarst)}

proc record_check {args} {
    set rows [seq::read_table [seq_record {*}$args] $::record_columns]
    seq::check_wakeup $rows 1.8 10e-9
}

set clean_record [record_check]

test seq-table-1 {a table is read into numeric rows} -body {
    seq::read_table "time v(a)\n0 0.0\n1e-9 1.8\n" {time v(a)}
} -result {{0 0.0} {1e-9 1.8}}

test seq-table-2 {a run that gave nan fails} -body {
    seq::read_table [case_text seq_tran_nan.txt] $record_columns
} -returnCodes error -result {waveform line 4 holds 'nan'}

test seq-table-3 {a short row fails} -body {
    seq::read_table [case_text seq_tran_short_row.txt] $record_columns
} -returnCodes error -result {waveform line 3 has 5 values, expected 6}

test seq-table-4 {other columns fail} -body {
    seq::read_table "time v(ph1)\n0 0\n" $record_columns
} -returnCodes error -match glob -result {waveform columns are {time v(ph1)}*}

test seq-table-5 {an empty table fails} -body {
    seq::read_table "" $record_columns
} -returnCodes error -result {waveform table holds no rows}

test seq-table-6 {falling time fails} -body {
    seq::read_table "time v(a)\n2e-9 0\n1e-9 0\n" {time v(a)}
} -returnCodes error -result {waveform time falls at line 3}

test seq-crossing-1 {crossings are interpolated} -body {
    seq::crossings {{0 0.0} {2 1.8} {4 0.0}} 1 0.45
} -result {{0.5 rise} {3.5 fall}}

test seq-record-1 {a correct record passes with two wake-ups} -body {
    dict with clean_record {
        list $failures $checks $wakeups
    }
} -result {0 66 2}

test seq-record-2 {delays are read from the eighth edge and the PD rise} -body {
    set result {}
    foreach delay [dict get $clean_record delays] {
        lassign $delay output direction kind edges time value
        if {$output ne "PD_SYNC"} {
            lappend result [format "%s %s %s %d %.1f %.2f" $output $direction $kind $edges \
                [expr {$time * 1e9}] [expr {$value * 1e9}]]
        }
    }
    set result
} -result {{READY rise ph1 8 3700.0 1.00} {READY fall pd_rise 0 3850.0 1.00} {READY rise ph1 8 6900.0 1.00} {OTARST fall ph1 8 3700.0 1.20} {OTARST rise pd_rise 0 3850.0 1.20} {OTARST fall ph1 8 6900.0 1.20}}

test seq-record-3 {READY on the seventh edge fails} -body {
    dict get [record_check -ready_edge 7] failures
} -result 8

test seq-record-4 {a READY pulse between edges fails} -body {
    dict get [record_check -glitch {ready 2000e-9}] messages
} -result {{2000.00 ns: READY at 0.900 V, expected low (PD low, 3 edges)}}

test seq-record-5 {a READY pulse just after an edge fails} -body {
    dict get [record_check -glitch {ready 1702e-9}] messages
} -result {{1700.00 ns: READY crossed VDD/2 2 times after ph1 with 3 edges, expected 0 within 10 ns (rise at 1702.00 ns, fall at 1705.00 ns)}}

test seq-record-6 {outputs slower than the settling window fail} -body {
    dict get [record_check -delay 12e-9] failures
} -result 9

test seq-record-7 {a record that ends at an edge fails} -body {
    record_check -stop 6905e-9
} -returnCodes error -result {record ends within 10.0 ns of its last event}

test seq-record-8 {a record that starts out of power-down fails} -body {
    seq::check_wakeup {{0 0 0.0 1.8 0 1.8} {1e-9 0 0.0 1.8 0 1.8}} 1.8 10e-9
} -returnCodes error -result {record starts with PD at 0.0 V, not in power-down}

# A failed test must fail the run.
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
