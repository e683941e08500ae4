#------------------------------------------------------------------------------
# sequencer_bench.tcl  Icarus and transistor-level benches of vs_seq
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] seq_parse.tcl]

proc fail {message} {
    puts stderr "sequencer bench: $message"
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

#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------
set kit_verilog $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set kit_spice   $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set rtl         rtl/vs_seq.sv
set gates       build/seq/vs_seq.v
set model       model/vs_stage_model.sv
set deck        bench/seq_tran.sp
foreach file [list $kit_verilog/primitives.v $kit_verilog/sky130_fd_sc_hd.v $kit_spice $rtl $gates \
                   $model bench/seq_tb.sv bench/seq_reset_tb.sv $deck] {
    if {![file readable $file]} {
        fail "missing $file (the gate netlist comes from 'make seq')"
    }
}
foreach tool {iverilog vvp ngspice} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

# The transistor run takes its models, supply and netlist from signoff.
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || ![file readable $env($name)]} {
        fail "$name does not name a readable file"
    }
}
if {![info exists env(SIGNOFF_VDD)] || ![seq::is_number $env(SIGNOFF_VDD)]} {
    fail "SIGNOFF_VDD is not a number"
}

catch {exec iverilog -V 2>@1} version
puts "simulator: [auto_execok iverilog], [lindex [split $version \n] 0]"

if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work build/seq_bench
}
file mkdir $work

#------------------------------------------------------------------------------
# Logic simulation
#------------------------------------------------------------------------------
# Both benches run on the RTL and on the synthesised netlist, with the kit's
# functional cell models and unit delays. The wake-up bench drives the stage
# model with the sequencer inside, and the reset test the sequencer alone.
set runs {
    seq_tb       rtl   failures        checks  model
    seq_tb       gates failures        checks  model
    seq_reset_tb rtl   unknown_outputs samples alone
    seq_reset_tb gates unknown_outputs samples alone
}

set totals [dict create failures 0 unknown_outputs 0]
foreach {top view figure checks around} $runs {
    set name $top.$view
    set sources [list [expr {$view eq "rtl" ? $rtl : $gates}]]
    if {$around eq "model"} {
        lappend sources $model
    }

    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $work/$name.vvp -s $top \
                    $kit_verilog/primitives.v $kit_verilog/sky130_fd_sc_hd.v \
                    {*}$sources bench/$top.sv >& $work/$name.compile.log}]} {
        fail "$name did not compile, see $work/$name.compile.log"
    }
    if {[catch {exec vvp -n $work/$name.vvp > $work/$name.log 2>@1}]} {
        fail "$name did not run, see $work/$name.log"
    }

    set channel [open $work/$name.log r]
    set log [read $channel]
    close $channel
    if {[catch {seq::simulation_count $log $figure $checks} count]} {
        fail "$name: $count"
    }

    foreach line [split $log \n] {
        if {[string match {case *} $line] || [string match {worst *} $line]} {
            puts "$view $line"
        }
    }
    puts "$name: $count $figure in [seq::figure $log $checks] $checks"
    dict incr totals $figure $count
}

#------------------------------------------------------------------------------
# Transistor-level run
#------------------------------------------------------------------------------
# Kit cells of the drivers and loads are copied from the kit netlist unless
# the netlist under test defines them already.
set netlist [read_text $env(SIGNOFF_NETLIST)]
if {[catch {dict keys [seq::subckt_headers $netlist]} defined]} {
    fail "$env(SIGNOFF_NETLIST): $defined"
}
if {"vs_seq" ni $defined} {
    fail "$env(SIGNOFF_NETLIST) defines no vs_seq"
}
set deck_text [read_text $deck]
set kit_text  [read_text $kit_spice]
set kit_cells {}
foreach cell [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} $deck_text]] {
    if {$cell ni $defined} {
        if {[catch {seq::subckt_block $kit_text $cell} block]} {
            fail "kit netlist: $block"
        }
        append kit_cells $block
    }
}
set channel [open $work/seq_kit_cells.spice w]
puts -nonewline $channel $kit_cells
close $channel

set lines [split $deck_text \n]
set channel [open $work/seq_tran.sp w]
puts $channel [lindex $lines 0]
puts $channel ".include $env(SIGNOFF_HEADER)"
puts $channel ".include $env(SIGNOFF_NETLIST)"
puts $channel ".include seq_kit_cells.spice"
puts -nonewline $channel [join [lrange $lines 1 end] \n]
close $channel

file delete $work/seq_tran.txt
set root [pwd]
cd $work
set status [catch {exec ngspice -b seq_tran.sp > seq_tran.log 2>@1}]
cd $root
set log [read_text $work/seq_tran.log]
if {$status || [regexp -nocase -line {^\s*error|aborted|timestep too small} $log line]} {
    fail "ngspice stopped, see $work/seq_tran.log"
}

# Waveform check
# Outputs are judged 10 ns after each PH1 rising edge or PD change, as in the
# logic bench.
set columns {time v(ph1) v(pd) v(pd_sync) v(ready) v(otarst)}
if {[catch {seq::read_table [read_text $work/seq_tran.txt] $columns} rows]} {
    fail "seq_tran.txt: $rows"
}
if {[catch {seq::check_wakeup $rows $env(SIGNOFF_VDD) 10e-9} result]} {
    fail "seq_tran: $result"
}

# The stimulus must hold one release, one pulse and a wake-up after each.
set pd_events {}
set last_edge {}
foreach event [dict get $result events] {
    lassign $event time kind
    if {$kind eq "ph1"} {
        set last_edge $time
    } else {
        lappend pd_events [list $time $kind $last_edge]
    }
}
if {[lmap event $pd_events {lindex $event 1}] ne {pd_fall pd_rise pd_fall} ||
    [dict get $result wakeups] != 2 || [lindex $pd_events 0 2] eq {}} {
    fail "seq_tran: the stimulus is not one release after a PH1 edge, one PD pulse and two wake-ups"
}
lassign $pd_events release pulse_start pulse_end
puts [format "tran PD falls %.2f ns after a PH1 rise, PD pulse %.1f ns" \
    [expr {([lindex $release 0] - [lindex $release 2]) * 1e9}] \
    [expr {([lindex $pulse_end 0] - [lindex $pulse_start 0]) * 1e9}]]

set event_names {ph1 "PH1 edge" pd_rise "PD rise" pd_fall "PD fall"}
foreach delay [dict get $result delays] {
    lassign $delay output direction kind edges time value
    set event [dict get $event_names $kind]
    if {$kind eq "ph1"} {
        append event " $edges"
    }
    puts [format "tran %-7s %-4s %5.2f ns after %-10s at %7.1f ns" \
        $output $direction [expr {$value * 1e9}] $event [expr {$time * 1e9}]]
}
foreach message [dict get $result messages] {
    puts "tran FAIL $message"
}
puts "seq_tran: [dict get $result failures] failures in [dict get $result checks] checks"
dict incr totals failures [dict get $result failures]

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------
puts "failures = [dict get $totals failures]"
puts "unknown_outputs = [dict get $totals unknown_outputs]"
