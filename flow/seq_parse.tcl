#------------------------------------------------------------------------------
# seq_parse.tcl  Text parsers for the sequencer benches and netlist
#------------------------------------------------------------------------------

package require json

namespace eval seq {
    variable wake_edges 8
    variable sync_edges 2
}

# Plain decimal number, so that inf, nan and hex never pass as figures.
proc seq::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

# Value of the one line "name = value" in text. A missing, repeated or
# non-numeric figure is an error, never a zero.
proc seq::figure {text name} {
    set pattern "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$"
    set values {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "figure $name found [llength $values] times"
    }
    set value [lindex $values 0]
    if {![seq::is_number $value]} {
        error "figure $name is not a number: $value"
    }
    return $value
}

# Count printed by a finished Icarus run. The log must show $finish and a
# positive number of checks, so that a run that stopped early or checked
# nothing can't report zero failures.
proc seq::simulation_count {text name checks} {
    if {![regexp {\$finish called at} $text]} {
        error "simulation did not reach \$finish"
    }
    set done [seq::figure $text $checks]
    if {![string is integer -strict $done] || $done <= 0} {
        error "simulation made no checks ($checks = $done)"
    }
    set count [seq::figure $text $name]
    if {![string is integer -strict $count] || $count < 0} {
        error "figure $name is not a count: $count"
    }
    return $count
}

#------------------------------------------------------------------------------
# CDL port order
#------------------------------------------------------------------------------

# SPICE lines with continuation lines joined, so that a header or an
# instance split over several lines is read whole.
proc seq::spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Rewrites the .SUBCKT line of cell with its ports in the given order.
# The ports written must be exactly the ports asked for, in any order.
proc seq::subckt_reorder {text cell ports} {
    set found 0
    set result {}
    foreach line [seq::spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] &&
            [lindex $words 1] eq $cell} {
            incr found
            set written [lrange $words 2 end]
            if {[lsort $written] ne [lsort $ports] ||
                [llength [lsort -unique $written]] != [llength $written]} {
                error "ports of $cell are {$written}, expected {$ports}"
            }
            set line ".SUBCKT $cell [join $ports]"
        }
        lappend result $line
    }
    if {$found != 1} {
        error "found $found .SUBCKT lines for $cell"
    }
    return [join $result \n]
}

#------------------------------------------------------------------------------
# Flow reports
#------------------------------------------------------------------------------

# Detailed-route violation count from the flow's route metrics (JSON).
proc seq::route_violations {text} {
    if {[catch {json::json2dict $text} metrics]} {
        error "route metrics are not JSON"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $metrics $key]} {
        error "route metrics hold no $key"
    }
    set count [dict get $metrics $key]
    if {![string is integer -strict $count] || $count < 0} {
        error "$key is not a count: $count"
    }
    return $count
}

# Worst slack (ns) of one check from an OpenSTA report_worst_slack line,
# "worst slack max 12.34" or "worst slack min 0.56". An infinite slack
# means that nothing was timed, and fails.
proc seq::worst_slack {text check} {
    set values [regexp -all -line -inline "^worst slack $check (\\S+)\\s*$" $text]
    if {[llength $values] != 2} {
        error "worst $check slack found [expr {[llength $values] / 2}] times"
    }
    set value [lindex $values 1]
    if {![seq::is_number $value] || abs($value) > 1e20} {
        error "worst $check slack is not a finite number: $value"
    }
    return $value
}

#------------------------------------------------------------------------------
# SPICE subcircuits
#------------------------------------------------------------------------------

# Ports of every .subckt in text, as a dictionary from cell to port list.
proc seq::subckt_headers {text} {
    set headers [dict create]
    foreach line [seq::spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            set cell [lindex $words 1]
            if {[dict exists $headers $cell]} {
                error "subcircuit $cell is defined twice"
            }
            dict set headers $cell [lrange $words 2 end]
        }
    }
    return $headers
}

# Text of the one definition of cell, from its .subckt line to its .ends
# line, as written.
proc seq::subckt_block {text cell} {
    set blocks {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside && $keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            set block {}
        }
        if {$inside} {
            if {$keyword eq ".subckt" && [llength $block] > 0} {
                error "subcircuit $cell has no .ends"
            }
            lappend block $line
            if {$keyword eq ".ends"} {
                lappend blocks [join $block \n]
                set inside 0
            }
        }
    }
    if {$inside} {
        error "subcircuit $cell has no .ends"
    }
    if {[llength $blocks] != 1} {
        error "found [llength $blocks] definitions of $cell"
    }
    return "[lindex $blocks 0]\n"
}

# Ports and cell instances of one subcircuit. Each instance maps its name,
# without the leading X, to its cell and its nets in port order. Any other
# element inside the cell is an error, because it has no gate-level twin.
proc seq::spice_instances {text cell} {
    set ports {}
    set instances [dict create]
    set found 0
    set inside 0
    foreach line [seq::spice_lines $text] {
        set line [lindex [split $line ";"] 0]
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".subckt" && [lindex $words 1] eq $cell} {
                incr found
                set inside 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {$keyword eq ".subckt"} {
            error "subcircuit $cell has no .ends"
        }
        if {![string equal -nocase [string index $keyword 0] x]} {
            error "$cell holds '[lindex $words 0]', which is not a cell instance"
        }
        set nets {}
        set master {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                if {$master ne {}} {
                    lappend nets $master
                }
                set master $word
            }
        }
        if {$master eq {}} {
            error "instance [lindex $words 0] of $cell names no cell"
        }
        set name [string range [lindex $words 0] 1 end]
        if {[dict exists $instances $name]} {
            error "instance [lindex $words 0] of $cell appears twice"
        }
        dict set instances $name [list $master $nets]
    }
    if {$inside} {
        error "subcircuit $cell has no .ends"
    }
    if {$found != 1} {
        error "found $found .subckt lines for $cell"
    }
    return [dict create ports $ports instances $instances]
}

#------------------------------------------------------------------------------
# Gate-level Verilog
#------------------------------------------------------------------------------

# Ports and cell instances of one module of a flat gate netlist, as Yosys
# writes it. Each instance maps its name to its cell and its connections
# (pin to net, an empty net for an open pin). Continuous assignments and
# escaped names are errors, because the SPICE netlist has no counterpart.
proc seq::verilog_instances {text module} {
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all -line {//.*$} $text {} text
    set pattern "\\mmodule\\s+[string map {$ \\$} $module]\\s*\\((\[^)\]*)\\)\\s*;(.*?)\\mendmodule\\M"
    set matches [regexp -all -inline $pattern $text]
    if {[llength $matches] != 3} {
        error "found [expr {[llength $matches] / 3}] modules $module"
    }
    lassign $matches - port_text body
    if {[string first \\ $body] >= 0} {
        error "module $module holds escaped names"
    }
    set ports [regexp -all -inline {[^\s,]+} $port_text]

    set instances [dict create]
    foreach statement [split $body ";"] {
        set statement [string trim $statement]
        if {$statement eq {}} {
            continue
        }
        set keyword [lindex [regexp -inline {^\S+} $statement] 0]
        if {$keyword in {input output inout wire}} {
            continue
        }
        if {$keyword eq "assign"} {
            error "module $module holds an assignment: $statement"
        }
        if {![regexp {^([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\((.*)\)$} $statement -> master name pin_text]} {
            error "module $module: unread statement '$statement'"
        }
        set pins [dict create]
        set pin_pattern {\.(\w+)\s*\(\s*(\w*)\s*\)}
        foreach {- pin net} [regexp -all -inline $pin_pattern $pin_text] {
            if {[dict exists $pins $pin]} {
                error "instance $name connects pin $pin twice"
            }
            dict set pins $pin $net
        }
        regsub -all $pin_pattern $pin_text {} rest
        set rest [string trim $rest " \t\n,"]
        if {$rest ne {}} {
            error "instance $name: unread connections '$rest'"
        }
        if {[dict exists $instances $name]} {
            error "instance $name appears twice"
        }
        dict set instances $name [list $master $pins]
    }
    return [dict create ports $ports instances $instances]
}

#------------------------------------------------------------------------------
# SPICE against gate-level Verilog
#------------------------------------------------------------------------------

# Differences between a SPICE cell and its gate netlist, one line each; an
# empty list means that they match. Pins are placed by the kit cell headers.
# A pin that the Verilog leaves out must be a supply pin on its rail, or a
# net that nothing else touches.
proc seq::compare_netlists {spice headers verilog {supplies {VDD VSS}}} {
    set rails {VPWR VDD VPB VDD VGND VSS VNB VSS}
    set differences {}

    set spice_ports [dict get $spice ports]
    set verilog_ports [dict get $verilog ports]
    set expected [lsort [concat $verilog_ports $supplies]]
    if {[lsort $spice_ports] ne $expected} {
        lappend differences "ports {$spice_ports} against {$verilog_ports} and supplies {$supplies}"
    }

    set spice_cells [dict get $spice instances]
    set verilog_cells [dict get $verilog instances]
    foreach name [lsort [dict keys $verilog_cells]] {
        if {![dict exists $spice_cells $name]} {
            lappend differences "instance $name is missing from the SPICE netlist"
        }
    }
    foreach name [lsort [dict keys $spice_cells]] {
        if {![dict exists $verilog_cells $name]} {
            lappend differences "instance $name is missing from the Verilog netlist"
        }
    }

    # Nets touched once only, for pins that the Verilog leaves open
    set uses [dict create]
    foreach net $spice_ports {
        dict incr uses $net
    }
    dict for {name cell} $spice_cells {
        foreach net [lindex $cell 1] {
            dict incr uses $net
        }
    }

    foreach name [lsort [dict keys $verilog_cells]] {
        if {![dict exists $spice_cells $name]} {
            continue
        }
        lassign [dict get $spice_cells $name] spice_master nets
        lassign [dict get $verilog_cells $name] verilog_master pins
        if {$spice_master ne $verilog_master} {
            lappend differences "instance $name is $spice_master in SPICE, $verilog_master in Verilog"
            continue
        }
        if {![dict exists $headers $spice_master]} {
            lappend differences "instance $name: no subcircuit $spice_master"
            continue
        }
        set pin_names [dict get $headers $spice_master]
        if {[llength $pin_names] != [llength $nets]} {
            lappend differences "instance $name has [llength $nets] nets for the [llength $pin_names] pins of $spice_master"
            continue
        }
        foreach pin $pin_names net $nets {
            if {[dict exists $pins $pin]} {
                set wanted [dict get $pins $pin]
                if {$wanted eq {} ? [dict get $uses $net] != 1 : $net ne $wanted} {
                    lappend differences "instance $name pin $pin is on $net in SPICE, on '$wanted' in Verilog"
                }
            } elseif {[dict exists $rails $pin]} {
                if {$net ne [dict get $rails $pin]} {
                    lappend differences "instance $name supply pin $pin is on $net"
                }
            } elseif {[dict get $uses $net] != 1} {
                lappend differences "instance $name pin $pin is on $net in SPICE and open in Verilog"
            }
        }
        foreach pin [dict keys $pins] {
            if {$pin ni $pin_names} {
                lappend differences "instance $name: $spice_master has no pin $pin"
            }
        }
    }
    return $differences
}

#------------------------------------------------------------------------------
# Transistor-level records
#------------------------------------------------------------------------------

# Rows of a table written by ngspice wrdata with wr_singlescale and
# wr_vecnames. The header must name exactly the columns given, every row
# must be complete and numeric, and time must not fall.
proc seq::read_table {text names} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "waveform table holds no rows"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $names} {
        error "waveform columns are {$header}, expected {$names}"
    }
    set rows {}
    set last {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != [llength $names]} {
            error "waveform line $number has [llength $row] values, expected [llength $names]"
        }
        foreach value $row {
            if {![seq::is_number $value]} {
                error "waveform line $number holds '$value'"
            }
        }
        set time [lindex $row 0]
        if {$last ne {} && $time < $last} {
            error "waveform time falls at line $number"
        }
        set last $time
        lappend rows $row
    }
    return $rows
}

# Crossings of one column through level, as {time rise|fall}, with the
# time interpolated between samples.
proc seq::crossings {rows column level} {
    set result {}
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne {}} {
            lassign $previous time_before value_before
            if {($value_before < $level) != ($value < $level)} {
                if {$time == $time_before} {
                    set at $time
                } else {
                    set at [expr {$time_before + ($level - $value_before) *
                                  ($time - $time_before) / double($value - $value_before)}]
                }
                lappend result [list $at [expr {$value > $value_before ? "rise" : "fall"}]]
            }
        }
        set previous [list $time $value]
    }
    return $result
}

# Expected PD_SYNC, READY and OTARST after a PD level and a count of PH1
# rising edges since PD last changed.
proc seq::expected_outputs {pd edges} {
    variable wake_edges
    variable sync_edges
    set ready [expr {!$pd && $edges >= $wake_edges}]
    return [list [expr {$pd || $edges < $sync_edges}] $ready [expr {!$ready}]]
}

# Checks a record of columns {time PH1 PD PD_SYNC READY OTARST} against the
# expected outputs. PH1 rising edges and PD changes are the events. After
# each event, every output must settle within settle seconds to within 10 %
# of the expected rail and stay there until the next event, crossing VDD/2
# once if the expected value changed and never otherwise. One wrong output in
# one interval is one failure.
#
# Returns a dictionary: failures, checks (outputs times intervals), messages,
# events ({time ph1|pd_rise|pd_fall}), wakeups (expected READY rises) and
# delays ({output rise|fall event edges event_time delay}).
proc seq::check_wakeup {rows vdd settle} {
    set outputs {PD_SYNC READY OTARST}
    set half [expr {$vdd / 2.0}]
    set high [expr {0.9 * $vdd}]
    set low  [expr {0.1 * $vdd}]

    # Events
    set events {}
    foreach crossing [seq::crossings $rows 1 $half] {
        if {[lindex $crossing 1] eq "rise"} {
            lappend events [list [lindex $crossing 0] ph1]
        }
    }
    foreach crossing [seq::crossings $rows 2 $half] {
        lappend events [list [lindex $crossing 0] pd_[lindex $crossing 1]]
    }
    set events [lsort -real -index 0 $events]

    # Reference state, interval by interval
    # The count is only known from power-down on, so the record must start
    # there.
    set pd_start [lindex $rows 0 2]
    if {$pd_start < $high} {
        error "record starts with PD at $pd_start V, not in power-down"
    }
    set pd 1
    set edges 0
    set start [lindex $rows 0 0]
    set kind start
    set intervals {}
    foreach event $events {
        lassign $event time next_kind
        lappend intervals [list $start $time $pd $edges $kind]
        switch $next_kind {
            ph1     { if {!$pd} { incr edges } }
            pd_rise { set pd 1; set edges 0 }
            pd_fall { set pd 0; set edges 0 }
        }
        set start $time
        set kind $next_kind
    }
    lappend intervals [list $start Inf $pd $edges $kind]
    set last [expr {[llength $intervals] - 1}]

    set failures 0
    set messages {}
    set flagged [dict create]

    # Levels
    set index 0
    set settled_last 0
    foreach row $rows {
        set time [lindex $row 0]
        while {$time >= [lindex $intervals $index 1]} {
            incr index
        }
        lassign [lindex $intervals $index] start - pd edges
        if {$time < $start + $settle} {
            continue
        }
        if {$index == $last} {
            incr settled_last
        }
        foreach output $outputs value [lrange $row 3 5] expected [seq::expected_outputs $pd $edges] {
            if {($expected ? $value < $high : $value > $low) && ![dict exists $flagged $index,$output]} {
                dict set flagged $index,$output 1
                incr failures
                lappend messages [format "%.2f ns: %s at %.3f V, expected %s (PD %s, %d edges)" \
                    [expr {$time * 1e9}] $output $value [expr {$expected ? "high" : "low"}] \
                    [expr {$pd ? "high" : "low"}] $edges]
            }
        }
    }
    if {$settled_last == 0} {
        error "record ends within [expr {$settle * 1e9}] ns of its last event"
    }

    # Transitions
    set wakeups 0
    set delays {}
    foreach output $outputs column {3 4 5} {
        set counts [dict create]
        foreach crossing [seq::crossings $rows $column $half] {
            lassign $crossing time direction
            set index 0
            while {$time >= [lindex $intervals $index 1]} {
                incr index
            }
            dict lappend counts $index $crossing
        }
        set before [lindex [seq::expected_outputs 1 0] [expr {$column - 3}]]
        for {set index 0} {$index <= $last} {incr index} {
            lassign [lindex $intervals $index] start - pd edges kind
            set expected [lindex [seq::expected_outputs $pd $edges] [expr {$column - 3}]]
            set found [expr {[dict exists $counts $index] ? [dict get $counts $index] : {}}]
            set wanted [expr {$expected != $before}]
            set before $expected
            if {$output eq "READY" && $wanted && $expected} {
                incr wakeups
            }
            if {[llength $found] == 1 && $wanted} {
                lassign [lindex $found 0] time direction
                set delay [expr {$time - $start}]
                if {$delay <= $settle} {
                    lappend delays [list $output $direction $kind $edges $start $delay]
                    continue
                }
            }
            if {[llength $found] == 0 && !$wanted} {
                continue
            }
            if {![dict exists $flagged $index,$output]} {
                dict set flagged $index,$output 1
                incr failures
                set times {}
                foreach crossing $found {
                    lappend times [format "%s at %.2f ns" [lindex $crossing 1] [expr {[lindex $crossing 0] * 1e9}]]
                }
                lappend messages [format "%.2f ns: %s crossed VDD/2 %d times after %s with %d edges, expected %d within %.0f ns%s" \
                    [expr {$start * 1e9}] $output [llength $found] $kind $edges $wanted [expr {$settle * 1e9}] \
                    [expr {[llength $times] ? " ([join $times {, }])" : ""}]]
            }
        }
    }

    return [dict create failures $failures checks [expr {3 * [llength $intervals]}] \
        messages $messages events $events wakeups $wakeups delays $delays]
}
