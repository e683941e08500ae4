#------------------------------------------------------------------------------
# wake_meas.test  Power-down current and wake-up time on synthetic records
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas wake.tcl]
source [file join $root tests cases synthetic.tcl]

set work [makeDirectory wake_meas]

proc wake_of {args} {
    set path [file join $::work record.txt]
    write_wake_table $path {*}$args
    return [wake_figures $path 0.6]
}

proc near {a b {tolerance 1e-6}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

#==============================================================================
# Power-down current
#==============================================================================
test pd-current {source currents add by magnitude, power-down only} -body {
    near [dict get [wake_of] pd_current_ua] 1.6
} -result 1

test pd-current-swapped {the same sum with the signs and sources swapped} -body {
    near [dict get [wake_of -currents {3.0e-7 -1.0e-7 2.0e-7 -1.0e-6}] pd_current_ua] 1.6
} -result 1

test pd-current-reference {a reference alone is counted} -body {
    near [dict get [wake_of -currents {0.0 8.3e-5 -8.3e-5 0.0}] pd_current_ua] 166.0
} -result 1

test pd-current-spike-points {spikes on points of their own between the grid's count at their charge} -body {
    near [dict get [wake_of -spike 40e-15] pd_current_ua] 2.0
} -result 1

#==============================================================================
# Wake-up time
#==============================================================================
test wake-third {third conversion within limit: release to its PH2 fall} -body {
    near [dict get [wake_of -errors {5e-3 2e-3 1e-4}] wake_us] [expr {(2 * 400 + 393) * 1e-3}]
} -result 1

test wake-first {first conversion already within limit} -body {
    near [dict get [wake_of -errors {1e-4}] wake_us] 0.393
} -result 1

test wake-stays {a residue that leaves the limit again restarts the count} -body {
    near [dict get [wake_of -errors {5e-3 1e-4 5e-3 1e-4}] wake_us] [expr {(3 * 400 + 393) * 1e-3}]
} -result 1

test wake-negative {negative errors count by magnitude} -body {
    near [dict get [wake_of -errors {-5e-3 -2e-3 -1e-4}] wake_us] 1.193
} -result 1

test wake-limit-edge {0.7 mV is outside a 0.6 mV limit} -body {
    near [dict get [wake_of -errors {7e-4 5e-4}] wake_us] 0.793
} -result 1

test ready-time {READY eight periods after release} -body {
    near [dict get [wake_of] ready_us] 3.198 1e-3
} -result 1

#==============================================================================
# Known answer through the wake bench's record path
#==============================================================================
# tests/cases/wake_spikes.sp holds sources of known average in the wake
# bench's nodes, with charge pulses of 0.3 ns between the points of the
# record's 0.5 ns grid. The bench's own .options line and .control block are
# appended, ngspice runs the deck in a folder of its own, and the bench's
# measurement reads that folder as signoff's post command does.
proc bench_record_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set word [string tolower [lindex [split [string trim $line]] 0]]
        if {$word eq ".control"} {
            set inside 1
        }
        if {$inside || $word eq ".options"} {
            lappend lines $line
        }
        if {$word eq ".endc"} {
            set inside 0
        }
    }
    if {[lsearch -exact [lmap line $lines {string trim $line}] .endc] < 0} {
        error "$path has no .control block"
    }
    return $lines
}

proc spikes_run {} {
    set folder [file join $::work spikes]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $::root tests cases wake_spikes.sp] r]
    set deck [read $channel]
    close $channel
    append deck \n [join [bench_record_lines [file join $::root bench wake.sp]] \n] \n .end \n
    set channel [open [file join $folder wake_spikes.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b wake_spikes.sp >& ngspice.log} message]
    cd $here
    if {$status} {
        error "ngspice failed on the known-answer deck: $message"
    }
    set figures [dict create]
    set output [exec env SIGNOFF_DIR=$folder tclsh [file join $::root meas wake.tcl] 0.6]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

# One run serves both tests; a run that fails fails each of them.
set spikes_failed [catch {spikes_run} spikes]

test pd-current-spikes {charge pulses between the record's grid points count at their known 0.56 uA, within 2 %} -body {
    if {$spikes_failed} {
        error $spikes
    }
    set current [dict get $spikes pd_current_ua]
    expr {abs($current - 0.56) <= 0.02 * 0.56 ? "ok" : "read $current uA"}
} -result ok

test wake-spikes {the same run gives the known wake-up and READY times} -body {
    if {$spikes_failed} {
        error $spikes
    }
    list [near [dict get $spikes wake_us] 1.193 1e-3] [near [dict get $spikes ready_us] 3.2 1e-3]
} -result {1 1}

#==============================================================================
# Records that must fail
#==============================================================================
test never-settles {a residue never within limit fails} -body {
    wake_of -errors {5e-3}
} -returnCodes error -match glob -result {*no residue within*}

test settles-late {within limit only in the last two conversions fails} -body {
    wake_of -errors {5e-3 5e-3 5e-3 5e-3 5e-3 5e-3 5e-3 5e-3 5e-3 5e-3 1e-4}
} -returnCodes error -match glob -result {*only in the last*}

test two-releases {two PD releases fail} -body {
    wake_of -releases 2
} -returnCodes error -match glob -result {*2 PD releases*}

test missing-file {a missing record fails} -body {
    wake_figures [file join $work none.txt] 0.6
} -returnCodes error -match glob -result {*missing*}

test missing-supply {a record without its supply record fails} -body {
    set folder [file join $work no_supply]
    file mkdir $folder
    write_wake_table [file join $folder wake.txt]
    file delete [file join $folder wake_supply.txt]
    wake_figures [file join $folder wake.txt] 0.6
} -returnCodes error -match glob -result {*wake_supply.txt is missing*}

test garbled {a garbled record fails} -body {
    wake_figures [file join $root tests cases stage_garbled.txt] 0.6
} -returnCodes error -match glob -result {*no column*}

test command-fails {the script exits non-zero on a bad record} -body {
    exec tclsh [file join $root meas wake.tcl] 0.6 [file join $work none.txt]
} -returnCodes error -match glob -result {*missing*}

cleanupTests
