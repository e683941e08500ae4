#------------------------------------------------------------------------------
# model.tcl  Model agreement, ideal back end and SNDR
#------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval model {
    namespace export *

    # Inputs of the two runs must match this closely, V
    variable input_match 2e-3
}

#==============================================================================
# Residue error
#==============================================================================
# Residue error referred to the input, signed, for the code that was chosen
proc model::signed_error {record} {
    foreach name {vin code res vref} {
        if {![dict exists $record $name]} {
            error "conversion record has no $name"
        }
    }
    set vin [dict get $record vin]
    set code [dict get $record code]
    return [expr {([dict get $record res] - (4.0 * $vin - $code * [dict get $record vref])) / 4.0}]
}

# Pairs the first count records of each run, which must see the same inputs,
# and returns the largest difference of their signed residue errors with one
# row a pair: vin, then code, residue and error of each run.
proc model::agreement {transistor model count} {
    variable input_match
    if {$count < 1} {
        error "no level to compare"
    }
    foreach name {transistor model} {
        if {[llength [set $name]] < $count} {
            error "the $name run has [llength [set $name]] conversions, $count expected"
        }
    }
    set worst 0.0
    set rows {}
    for {set k 0} {$k < $count} {incr k} {
        set t [lindex $transistor $k]
        set m [lindex $model $k]
        set vin [dict get $t vin]
        if {abs($vin - [dict get $m vin]) > $input_match} {
            error [format "level %d: the runs sampled %.4f V and %.4f V" $k $vin [dict get $m vin]]
        }
        set error_t [signed_error $t]
        set error_m [signed_error $m]
        set worst [expr {max($worst, abs($error_t - $error_m))}]
        lappend rows [list $k $vin [dict get $t code] [dict get $t res] $error_t \
                                   [dict get $m code] [dict get $m res] $error_m]
    }
    return [dict create worst $worst rows $rows]
}

#==============================================================================
# Ideal back end
#==============================================================================
# Output code of the stage followed by an ideal 8-bit quantiser over +/-vref:
# D*128 plus the back end's code, -512 to 511. A residue beyond +/-vref
# clips, which is where the redundancy has run out.
proc model::backend_code {code res vref} {
    if {$vref <= 0} {
        error "reference $vref is not positive"
    }
    set rest [expr {int(floor($res * 128.0 / $vref))}]
    set rest [expr {max(-128, min(127, $rest))}]
    return [expr {$code * 128 + $rest}]
}

# SNDR of a coherent sine of cycles periods in the codes, in dB: the fitted
# sine against everything else but the mean. With coherent sampling this is
# the signal bin against all other bins of a DFT.
proc model::sndr_db {codes cycles} {
    set count [llength $codes]
    if {$count < 16} {
        error "$count codes are too few for an SNDR"
    }
    if {$cycles < 1 || 2 * $cycles >= $count} {
        error "$cycles cycles in $count codes is not a coherent tone below Nyquist"
    }
    set pi [expr {acos(-1.0)}]
    set mean 0.0
    foreach code $codes {
        if {![string is double -strict $code]} {
            error "code '$code' is not a number"
        }
        set mean [expr {$mean + $code}]
    }
    set mean [expr {$mean / $count}]
    set a 0.0
    set b 0.0
    set n 0
    foreach code $codes {
        set phase [expr {2.0 * $pi * $cycles * $n / $count}]
        set a [expr {$a + ($code - $mean) * sin($phase)}]
        set b [expr {$b + ($code - $mean) * cos($phase)}]
        incr n
    }
    set a [expr {2.0 * $a / $count}]
    set b [expr {2.0 * $b / $count}]
    set rest 0.0
    set n 0
    foreach code $codes {
        set phase [expr {2.0 * $pi * $cycles * $n / $count}]
        set rest [expr {$rest + ($code - $mean - $a * sin($phase) - $b * cos($phase)) ** 2}]
        incr n
    }
    set signal [expr {($a * $a + $b * $b) / 2.0}]
    if {$rest <= 0} {
        error "no noise or distortion left beside the tone"
    }
    return [expr {10.0 * log10($signal / ($rest / $count))}]
}

# Largest residue over the records as a percentage of the reference
proc model::residue_peak_pct {records} {
    if {[llength $records] == 0} {
        error "no conversion to judge"
    }
    set peak 0.0
    foreach record $records {
        set peak [expr {max($peak, 100.0 * abs([dict get $record res]) / [dict get $record vref])}]
    }
    return $peak
}

#==============================================================================
# Model records
#==============================================================================
# One conversion a line as written by model_tb in SINE mode: sample time vin
# code res vref, after a header line.
proc model::read_records {path} {
    if {![file exists $path]} {
        error "record file $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header {sample time vin code res vref}
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $header} {
        error "record file $path does not start with the header '$header'"
    }
    set records {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 6} {
            error "record file $path, line $row: [llength $values] fields for 6"
        }
        foreach value $values {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "record file $path, line $row: '$value' is not a number"
            }
        }
        lassign $values sample time vin code res vref
        lappend records [dict create sample $sample sample_time $time vin $vin \
                                     code $code res $res vref $vref]
    }
    if {[llength $records] == 0} {
        error "record file $path holds no conversion"
    }
    return $records
}
