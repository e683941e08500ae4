#------------------------------------------------------------------------------
# wake.tcl  Power-down current and wake-up time of the wake bench
#------------------------------------------------------------------------------
# Usage: tclsh meas/wake.tcl LIMIT_MV [FILE]
# FILE defaults to wake.txt in $SIGNOFF_DIR, the record resampled on a 0.5 ns
# grid. The supply currents are read from wake_supply.txt beside it, which
# holds the simulator's own time points. Exits non-zero when a record can't
# be judged.
source [file join [file dirname [info script]] residue.tcl]

# Release time: the one fall of PD through half of VDD in a table
proc wake_release {table} {
    set time [dict get $table time]
    set vdd [residue::sample $time [dict get $table vdd] [lindex $time end]]
    set releases [residue::crossings $time [dict get $table pd] [expr {0.5 * $vdd}] fall]
    if {[llength $releases] != 1} {
        error "[llength $releases] PD releases in the record, one expected"
    }
    return [lindex $releases 0]
}

# Power-down current: the sum of the magnitudes of the average VDD, VREFP,
# VREFN and VCM currents over the last five whole PH2 periods before release.
# The logic that the phases clock draws its charge in spikes shorter than the
# 0.5 ns grid, so the average is taken over the simulator's own points.
proc wake_pd_current {path} {
    set table [residue::read_table $path {time ph2 pd vdd ivdd ivrefp ivrefn ivcm}]
    set time [dict get $table time]
    set release [wake_release $table]
    set vdd [residue::sample $time [dict get $table vdd] [lindex $time end]]
    set edges {}
    foreach t [residue::crossings $time [dict get $table ph2] [expr {0.5 * $vdd}] rise] {
        if {$t < $release} {
            lappend edges $t
        }
    }
    if {[llength $edges] < 6} {
        error "[llength $edges] PH2 periods before release, six needed"
    }
    set from [lindex $edges end-5]
    set to [lindex $edges end]
    set current 0.0
    foreach name {ivdd ivrefp ivrefn ivcm} {
        set average [residue::average $time [dict get $table $name] $from $to]
        set current [expr {$current + abs($average)}]
    }
    return $current
}

proc wake_figures {path limit_mv {supply {}}} {
    set want {time vin res vref c0 c1 c2 c3 c4 c5 ph1e ph2 ready vdd pd}
    set table [residue::read_table $path $want]
    if {$supply eq {}} {
        set supply [file join [file dirname $path] wake_supply.txt]
    }
    set current [wake_pd_current $supply]

    set time [dict get $table time]
    set vdd [residue::sample $time [dict get $table vdd] [lindex $time end]]
    set half [expr {0.5 * $vdd}]
    set release [wake_release $table]

    # First conversion after release from which every residue stays in limit
    set records {}
    foreach record [residue::conversions $table $vdd 1e-9] {
        if {[dict get $record sample_time] > $release} {
            lappend records $record
        }
    }
    set limit [expr {1e-3 * $limit_mv}]
    set first {}
    for {set i [expr {[llength $records] - 1}]} {$i >= 0} {incr i -1} {
        if {[dict get [lindex $records $i] error] > $limit} {
            break
        }
        set first $i
    }
    if {$first eq {}} {
        error "no residue within $limit_mv mV after release"
    }
    if {[llength $records] - $first < 3} {
        error "the residue is within $limit_mv mV only in the last [expr {[llength $records] - $first}] conversions"
    }
    set wake [expr {[dict get [lindex $records $first] end_time] - $release}]

    set ready [residue::crossings $time [dict get $table ready] $half rise]
    set ready_after {}
    foreach t $ready {
        if {$t > $release} {
            set ready_after [expr {$t - $release}]
            break
        }
    }
    if {$ready_after eq {}} {
        error "READY never rose after release"
    }

    return [dict create pd_current_ua [expr {1e6 * $current}] \
        wake_us [expr {1e6 * $wake}] ready_us [expr {1e6 * $ready_after}] \
        final_error_mv [expr {1e3 * [dict get [lindex $records end] error]}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    residue::main wake.tcl LIMIT_MV double wake.txt wake_figures
}
