#------------------------------------------------------------------------------
# linearity.tcl  Converter DNL and INL from the array's ratios
#------------------------------------------------------------------------------
# Usage: tclsh meas/linearity.tcl [FILE]
# FILE is the array bench's output, run.log in $SIGNOFF_DIR by default. Exits
# non-zero when the ratios can't be read.
source [file join [file dirname [info script]] model.tcl]

namespace eval linearity {
    namespace export *

    # Ramp points a code of the 10-bit converter
    variable hits 256

    # Codes of the converter; the two end codes take the overrange
    variable first_code -512
    variable last_code   511
}

#==============================================================================
# Ratios
#==============================================================================
# Each DAC unit and the whole sampling capacitance of each side against that
# side's feedback unit, as the array bench prints them
proc linearity::read_ratios {path} {
    if {![file readable $path]} {
        error "array record $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {}
    foreach side {p n} {
        foreach unit {1 2 3} {
            lappend names unit_ratio_${side}${unit}_pct
        }
        lappend names sample_ratio_$side
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $names} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$path: $name = $value is not a number"
            }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$path holds no $name"
        }
    }

    set ratios [dict create]
    foreach side {p n} {
        set sample [dict get $figures sample_ratio_$side]
        if {$sample <= 0} {
            error "$path: sample_ratio_$side = $sample is not positive"
        }
        dict set ratios sample_$side $sample
        foreach unit {1 2 3} {
            dict set ratios unit_${side}$unit \
                [expr {1.0 + [dict get $figures unit_ratio_${side}${unit}_pct] / 100.0}]
        }
    }
    return $ratios
}

#==============================================================================
# Static stage
#==============================================================================
# The residue is the difference of the two sides, so each ratio of the stage
# is the mean of the two sides' ratios. gain is Cs/Cf and weight k is the
# charge of DAC unit k against the feedback unit.
proc linearity::stage_weights {ratios} {
    set weights {}
    foreach unit {1 2 3} {
        lappend weights [expr {([dict get $ratios unit_p$unit] + [dict get $ratios unit_n$unit]) / 2.0}]
    }
    return [dict create gain [expr {([dict get $ratios sample_p] + [dict get $ratios sample_n]) / 2.0}] \
                        weights $weights]
}

# Code and residue for an input, ideal thresholds at +/-vref/8, 3vref/8 and
# 5vref/8. vs_decode takes unit 1 first, then unit 2, then unit 3, each to
# VREFP for a positive code and to VREFN for a negative one.
proc linearity::dac_levels {stage} {
    set levels [dict create 0 0.0]
    set sum 0.0
    set code 0
    foreach weight [dict get $stage weights] {
        set sum [expr {$sum + $weight}]
        incr code
        dict set levels $code $sum
        dict set levels -$code [expr {-$sum}]
    }
    return $levels
}

proc linearity::convert {vin vref stage} {
    set code -3
    foreach place {-5 -3 -1 1 3 5} {
        if {$vin > $place * $vref / 8.0} {
            incr code
        }
    }
    set dac [dict get [dac_levels $stage] $code]
    return [list $code [expr {[dict get $stage gain] * $vin - $dac * $vref}]]
}

#==============================================================================
# Ramp test
#==============================================================================
# A ramp over the full scale of +/-vref with an equal number of points a
# code. DNL comes from the code density of the inner codes against their mean,
# so a gain error alone reads none, and INL at each transition is the sum of
# the DNL below it (end points fitted).
proc linearity::ramp {stage vref} {
    variable hits
    variable first_code
    variable last_code
    if {$vref <= 0} {
        error "reference $vref is not positive"
    }
    set codes [expr {$last_code - $first_code + 1}]
    set points [expr {$codes * $hits}]
    set step [expr {2.0 * $vref / $points}]
    for {set code $first_code} {$code <= $last_code} {incr code} {
        set count($code) 0
    }

    # The ramp goes up, so it is cut into the input ranges of the seven
    # codes, which convert would find point by point
    set gain [dict get $stage gain]
    set levels [dac_levels $stage]
    set i 0
    foreach code {-3 -2 -1 0 1 2 3} upper {-5 -3 -1 1 3 5 ""} {
        set dac [expr {[dict get $levels $code] * $vref}]
        while {$i < $points} {
            set vin [expr {-$vref + ($i + 0.5) * $step}]
            if {$upper ne "" && $vin > $upper * $vref / 8.0} {
                break
            }
            incr count([model::backend_code $code [expr {$gain * $vin - $dac}] $vref])
            incr i
        }
    }

    set inner 0
    for {set code [expr {$first_code + 1}]} {$code < $last_code} {incr code} {
        incr inner $count($code)
    }
    set mean [expr {double($inner) / ($codes - 2)}]
    set dnl {}
    set inl {}
    set sum 0.0
    set missing 0
    for {set code [expr {$first_code + 1}]} {$code < $last_code} {incr code} {
        set value [expr {$count($code) / $mean - 1.0}]
        lappend dnl $code $value
        lappend inl $code $sum
        set sum [expr {$sum + $value}]
        if {$count($code) == 0} {
            incr missing
        }
    }
    return [dict create dnl $dnl inl $inl missing $missing]
}

# Largest magnitude of the values of a code list
proc linearity::worst {pairs} {
    set worst 0.0
    foreach {code value} $pairs {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

proc linearity::figures {path} {
    set stage [stage_weights [read_ratios $path]]
    set result [ramp $stage 0.6]
    set figures [dict create \
        dnl_lsb        [worst [dict get $result dnl]] \
        inl_lsb        [worst [dict get $result inl]] \
        missing_codes  [dict get $result missing] \
        gain_error_pct [expr {100.0 * ([dict get $stage gain] / 4.0 - 1.0)}]]
    foreach weight [dict get $stage weights] unit {1 2 3} {
        dict set figures unit${unit}_error_pct [expr {100.0 * ($weight - 1.0)}]
    }
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh meas/linearity.tcl \[FILE\]"
        exit 2
    }
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) run.log]
    } else {
        puts stderr "linearity.tcl: no FILE and no SIGNOFF_DIR"
        exit 2
    }
    if {[catch {linearity::figures $path} figures]} {
        puts stderr "linearity.tcl: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
