#------------------------------------------------------------------------------
# deck.tcl  Project decks run under signoff's header and netlist
#------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval deck {
    namespace export *
}

proc deck::read_text {file} {
    if {![file readable $file]} {
        error "missing $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc deck::write_text {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# A deck gets signoff's header and netlist in place of its own models and
# cells, and the wrappers from the project. edits maps a line of the deck to
# its replacement, and each must be found exactly once. Returns the log, and
# fails when ngspice stopped or reported an error.
proc deck::run {name deck root work {edits {}}} {
    global env
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($variable)] || ![file readable $env($variable)]} {
            error "$variable does not name a readable file"
        }
    }
    set lines [split [read_text [file join $root $deck]] \n]
    set body {}
    set found [dict create]
    foreach line [lrange $lines 1 end] {
        if {[dict exists $edits $line]} {
            dict incr found $line
            set line [dict get $edits $line]
        }
        regsub -all -line {^\.include\s+netlist/} $line ".include $root/netlist/" line
        lappend body $line
    }
    foreach line [dict keys $edits] {
        if {![dict exists $found $line] || [dict get $found $line] != 1} {
            error "$deck: the line '$line' is not there exactly once"
        }
    }
    write_text $work/$name.sp [join [list [lindex $lines 0] \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" {*}$body] \n]

    set status [catch {exec ngspice -b $work/$name.sp < /dev/null > $work/$name.log 2>@1} message]
    set log [read_text $work/$name.log]
    if {$status || [regexp -nocase -line {^\s*error\s*:|aborted|timestep too small|singular matrix} $log line]} {
        error "$deck stopped ([string trim [expr {$status ? $message : $line}]]), see $work/$name.log"
    }
    return $log
}
