#------------------------------------------------------------------------------
# sampling.tcl  Sampled sine against a delayed ideal sampler
#------------------------------------------------------------------------------
# Usage: tclsh meas/sampling.tcl CONVERSIONS [FILE]
# FILE defaults to sampling.txt in $SIGNOFF_DIR. Exits non-zero when the
# record can't be judged.
source [file join [file dirname [info script]] residue.tcl]

namespace eval sampling {
    namespace export *

    # Two samples of the two runs are taken as one phase this close, rad
    variable phase_match 0.05
}

#==============================================================================
# Record
#==============================================================================
# One line a conversion: the run's cycles, the P1E fall, the tone's phase and
# amplitude there, the code, and residue and reference at the pins. Returns a
# dict of cycles to the run's conversions in time order.
proc sampling::read_runs {path expected} {
    set want {conversion cycles time_s phase_rad amplitude_v code residue_v vref_v}
    set table [residue::read_table $path $want]
    set runs [dict create]
    foreach cycles [dict get $table cycles] time [dict get $table time_s] \
            phase [dict get $table phase_rad] amplitude [dict get $table amplitude_v] \
            code [dict get $table code] residue [dict get $table residue_v] \
            vref [dict get $table vref_v] conversion [dict get $table conversion] {
        if {$vref <= 0} {
            error "conversion $conversion: reference $vref V is not positive"
        }
        if {abs($residue) > $vref} {
            error [format "conversion %s: residue %.4f V lies beyond the reference %.4f V" \
                $conversion $residue $vref]
        }
        dict lappend runs $cycles [dict create time $time phase $phase amplitude $amplitude \
            code $code residue $residue vref $vref \
            sampled [expr {($residue + $code * $vref) / 4.0}]]
    }
    if {[dict size $runs] != 2} {
        error "the record holds [dict size $runs] runs, a fast and a slow tone expected"
    }
    dict for {cycles records} $runs {
        if {[llength $records] != $expected} {
            error "the run of $cycles cycles has [llength $records] conversions, $expected expected"
        }
    }
    return $runs
}

#==============================================================================
# Fit
#==============================================================================
# Solves the square system a x = b by elimination with partial pivoting.
proc sampling::solve {a b} {
    set n [llength $b]
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $a $row $col]) > abs([lindex $a $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $a $pivot $col]) < 1e-12} {
            error "the samples do not determine the fit"
        }
        if {$pivot != $col} {
            set swap [lindex $a $col]
            lset a $col [lindex $a $pivot]
            lset a $pivot $swap
            set swap [lindex $b $col]
            lset b $col [lindex $b $pivot]
            lset b $pivot $swap
        }
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $a $row $col] / [lindex $a $col $col]}]
            for {set k $col} {$k < $n} {incr k} {
                lset a $row $k [expr {[lindex $a $row $k] - $factor * [lindex $a $col $k]}]
            }
            lset b $row [expr {[lindex $b $row] - $factor * [lindex $b $col]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $b $row]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $a $row $k] * [lindex $x $k]}]
        }
        lset x $row [expr {$sum / [lindex $a $row $row]}]
    }
    return $x
}

# Ideal sampler with one gain, one delay and one offset, fitted by least
# squares: A sin(theta - w*delay) is a sine and a cosine term of the tone's
# own phase. Returns the fit and the error of each sample after it.
proc sampling::fit {records} {
    if {[llength $records] < 4} {
        error "[llength $records] samples are too few for a fit of three terms"
    }
    set first [lindex $records 0]
    set last [lindex $records end]
    set span [expr {[dict get $last time] - [dict get $first time]}]
    if {$span <= 0} {
        error "the samples are not in time order"
    }
    set omega [expr {([dict get $last phase] - [dict get $first phase]) / $span}]
    if {$omega <= 0} {
        error "the tone's phase does not advance"
    }

    set normal [lrepeat 3 [lrepeat 3 0.0]]
    set right [lrepeat 3 0.0]
    foreach record $records {
        set amplitude [dict get $record amplitude]
        set theta [dict get $record phase]
        set basis [list [expr {$amplitude * sin($theta)}] [expr {$amplitude * cos($theta)}] 1.0]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
            lset right $i [expr {[lindex $right $i] + [lindex $basis $i] * [dict get $record sampled]}]
        }
    }
    lassign [solve $normal $right] in_phase quadrature offset

    set errors {}
    foreach record $records {
        set amplitude [dict get $record amplitude]
        set theta [dict get $record phase]
        set ideal [expr {$in_phase * $amplitude * sin($theta) + $quadrature * $amplitude * cos($theta) + $offset}]
        lappend errors [expr {[dict get $record sampled] - $ideal}]
    }
    return [dict create gain [expr {hypot($in_phase, $quadrature)}] \
        delay [expr {atan2(-$quadrature, $in_phase) / $omega}] \
        offset $offset omega $omega errors $errors]
}

#==============================================================================
# Split
#==============================================================================
# The two runs sample the same phases with the same codes. To first order the
# error that follows the input's slope grows with the tone's frequency and the
# static error does not, so with the fast tone m times the slow one, at each
# phase
#   slope part  = m (e_fast - e_slow) / (m - 1)
#   static part = (m e_slow - e_fast) / (m - 1)
# The fit is the same projection for both runs, so the split holds after it.
proc sampling::split {fast slow fast_fit slow_fit} {
    variable phase_match
    set pi [expr {acos(-1.0)}]
    set ratio [expr {[dict get $fast_fit omega] / [dict get $slow_fit omega]}]
    if {$ratio <= 1.0} {
        error "the fast tone is not faster than the slow one"
    }
    set slope {}
    set static {}
    foreach record $fast error_fast [dict get $fast_fit errors] {
        set theta [dict get $record phase]
        set match {}
        foreach other $slow error_slow [dict get $slow_fit errors] {
            set distance [expr {abs(atan2(sin($theta - [dict get $other phase]), cos($theta - [dict get $other phase])))}]
            if {$distance < $phase_match} {
                set match $other
                break
            }
        }
        if {$match eq {}} {
            error [format "the slow run has no sample at phase %.4f rad" [expr {fmod($theta, 2.0 * $pi)}]]
        }
        if {[dict get $match code] != [dict get $record code]} {
            error [format "the runs took codes %s and %s at phase %.4f rad" [dict get $record code] \
                [dict get $match code] [expr {fmod($theta, 2.0 * $pi)}]]
        }
        lappend slope [expr {$ratio * ($error_fast - $error_slow) / ($ratio - 1.0)}]
        lappend static [expr {($ratio * $error_slow - $error_fast) / ($ratio - 1.0)}]
    }
    return [dict create ratio $ratio slope $slope static $static]
}

proc sampling::peak {values} {
    set peak 0.0
    foreach value $values {
        set peak [expr {max($peak, abs($value))}]
    }
    return $peak
}

#==============================================================================
# Figures
#==============================================================================
proc sampling_figures {path expected} {
    set runs [sampling::read_runs $path $expected]
    lassign [lsort -real [dict keys $runs]] slow_cycles fast_cycles
    set fast [dict get $runs $fast_cycles]
    set slow [dict get $runs $slow_cycles]
    set fast_fit [sampling::fit $fast]
    set slow_fit [sampling::fit $slow]
    set split [sampling::split $fast $slow $fast_fit $slow_fit]

    return [dict create \
        sampling_error_mv  [expr {1e3 * [sampling::peak [dict get $fast_fit errors]]}] \
        sampling_delay_ns  [expr {1e9 * [dict get $fast_fit delay]}] \
        sampling_gain      [dict get $fast_fit gain] \
        sampling_offset_mv [expr {1e3 * [dict get $fast_fit offset]}] \
        slope_error_mv     [expr {1e3 * [sampling::peak [dict get $split slope]]}] \
        static_error_mv    [expr {1e3 * [sampling::peak [dict get $split static]]}] \
        slow_error_mv      [expr {1e3 * [sampling::peak [dict get $slow_fit errors]]}] \
        slow_delay_ns      [expr {1e9 * [dict get $slow_fit delay]}] \
        tone_mhz           [expr {1e-6 * [dict get $fast_fit omega] / (2.0 * acos(-1.0))}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    residue::main sampling.tcl CONVERSIONS integer sampling.txt sampling_figures
}
