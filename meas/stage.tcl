#------------------------------------------------------------------------------
# stage.tcl  Code errors, residue error and power of the stage bench
#------------------------------------------------------------------------------
# Usage: tclsh meas/stage.tcl CONVERSIONS [FILE]
# FILE defaults to stage.txt in $SIGNOFF_DIR. Exits non-zero when the record
# can't be judged.
source [file join [file dirname [info script]] residue.tcl]

proc stage_figures {path expected} {
    set want {time vin res cm vref c0 c1 c2 c3 c4 c5 ph1e ph2 ready vdd pvdd pvrefp pvrefn pvcm}
    set table [residue::read_table $path $want]
    set time [dict get $table time]
    set vdd [residue::sample $time [dict get $table vdd] [lindex $time end]]

    # Conversions sampled once READY is high
    set ready [residue::crossings $time [dict get $table ready] [expr {0.5 * $vdd}] rise]
    if {[llength $ready] == 0} {
        error "READY never rose"
    }
    set ready_time [lindex $ready 0]
    set valid {}
    foreach record [residue::conversions $table $vdd 1e-9] {
        if {[dict get $record sample_time] > $ready_time} {
            lappend valid $record
        }
    }
    if {[llength $valid] < $expected} {
        error "[llength $valid] conversions after READY, $expected expected"
    }

    # Output common mode against VCM where the residue is read
    set errors 0
    set start 0.0
    set common 0.0
    foreach record $valid {
        incr errors [residue::code_error $record]
        set start [expr {max($start, abs([dict get $record start]))}]
        set at [expr {[dict get $record end_time] - 1e-9}]
        set offset [residue::sample $time [dict get $table cm] $at]
        set common [expr {max($common, abs($offset))}]
    }
    set worst [residue::worst_error $valid]

    # Power over the conversions, from READY to the last residue
    # A reference that sinks on average still counts, so each source's
    # average is taken by magnitude.
    set last [dict get [lindex $valid end] end_time]
    set power 0.0
    foreach name {pvdd pvrefp pvrefn pvcm} {
        set average [residue::average $time [dict get $table $name] $ready_time $last]
        set power [expr {$power + abs($average)}]
    }

    return [dict create conversions [llength $valid] code_errors $errors \
        residue_error_mv [expr {1e3 * $worst}] power_mw [expr {1e3 * $power}] \
        ph2_start_mv [expr {1e3 * $start}] output_cm_mv [expr {1e3 * $common}] ready_us [expr {1e6 * $ready_time}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    residue::main stage.tcl CONVERSIONS integer stage.txt stage_figures
}
