#------------------------------------------------------------------------------
# residue.tcl  Conversion records and residue error from a waveform table
#------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval residue {
    namespace export *
}

#==============================================================================
# Waveform table
#==============================================================================
# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames
# (lines starting with # are skipped). Returns a dict of column name to list
# of values. Every name in want must be present and every row complete and
# numeric.
proc residue::read_table {path want} {
    if {![file exists $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split [string trim $text] \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 3} {
        error "waveform file $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $want {
        if {$name ni $names} {
            error "waveform file $path has no column $name"
        }
    }

    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "waveform file $path, line $row: [llength $values] fields for [llength $names] columns"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "waveform file $path, line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }

    set time [dict get $columns [lindex $names 0]]
    set previous -Inf
    foreach t $time {
        if {$t < $previous} {
            error "waveform file $path: time runs backwards at $t"
        }
        set previous $t
    }
    return $columns
}

#==============================================================================
# Edges and sampling
#==============================================================================
# Times at which values cross level in the given direction (rise or fall),
# interpolated linearly between samples.
proc residue::crossings {time values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set result {}
    set count [llength $time]
    for {set i 1} {$i < $count} {incr i} {
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$direction eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$hit} {
            set t0 [lindex $time [expr {$i - 1}]]
            set t1 [lindex $time $i]
            lappend result [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return $result
}

# Value at time at, interpolated linearly; at must lie inside the record.
proc residue::sample {time values at} {
    set count [llength $time]
    if {$count == 0 || $at < [lindex $time 0] || $at > [lindex $time end]} {
        error "time $at lies outside the record"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $time $low]
    set t1 [lindex $time $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($at - $t0) * ($v1 - $v0) / ($t1 - $t0)}]
}

# Average of values between from and to, trapezoidal.
proc residue::average {time values from to} {
    if {$to <= $from} {
        error "empty averaging window $from to $to"
    }
    set area 0.0
    set previous_t $from
    set previous_v [sample $time $values $from]
    foreach t $time v $values {
        if {$t <= $from} continue
        if {$t >= $to} break
        set area [expr {$area + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    set end_v [sample $time $values $to]
    set area [expr {$area + 0.5 * ($end_v + $previous_v) * ($to - $previous_t)}]
    return [expr {$area / ($to - $from)}]
}

#==============================================================================
# Stage arithmetic
#==============================================================================
# Code D from the thermometer bits c0..c5, read as logic levels.
proc residue::code {bits vdd} {
    if {[llength $bits] != 6} {
        error "a code has six bits, not [llength $bits]"
    }
    set ones 0
    foreach bit $bits {
        if {$bit > 0.5 * $vdd} {
            incr ones
        }
    }
    return [expr {$ones - 3}]
}

# Code of an ideal sub-ADC for input vin (thresholds at odd multiples of vref/8).
proc residue::ideal_code {vin vref} {
    set d [expr {round(4.0 * $vin / $vref)}]
    return [expr {max(-3, min(3, $d))}]
}

# Residue error referred to the input, for the code that was chosen.
proc residue::error_in {vin d res vref} {
    return [expr {abs($res - (4.0 * $vin - $d * $vref)) / 4.0}]
}

#==============================================================================
# Conversions
#==============================================================================
# One record per PH1E fall that is followed by a PH2 fall: the input at the
# sampling instant, the code and residue just before PH2 falls, and the
# differential output as PH2 rises.
proc residue::conversions {table vdd guard} {
    set time [dict get $table time]
    set half [expr {0.5 * $vdd}]
    set samples [crossings $time [dict get $table ph1e] $half fall]
    set rises [crossings $time [dict get $table ph2] $half rise]
    set ends [crossings $time [dict get $table ph2] $half fall]

    set records {}
    foreach ts $samples {
        set rise {}
        foreach t $rises {
            if {$t > $ts} {
                set rise $t
                break
            }
        }
        set end {}
        foreach t $ends {
            if {$t > $ts} {
                set end $t
                break
            }
        }
        if {$rise eq {} || $end eq {} || $end < $rise} {
            continue
        }
        set at [expr {$end - $guard}]
        set bits {}
        foreach name {c0 c1 c2 c3 c4 c5} {
            lappend bits [sample $time [dict get $table $name] $at]
        }
        set vin [sample $time [dict get $table vin] $ts]
        set vref [sample $time [dict get $table vref] $at]
        set res [sample $time [dict get $table res] $at]
        set d [code $bits $vdd]
        lappend records [dict create \
            sample_time $ts end_time $end vin $vin vref $vref res $res \
            code $d ideal [ideal_code $vin $vref] \
            error [error_in $vin $d $res $vref] \
            start [sample $time [dict get $table res] $rise]]
    }
    return $records
}

# A conversion fails when its code is more than one level from the ideal one
# or its residue leaves +/-vref by more than the residue error limit (0.6 mV at
# the input, 2.4 mV at the output). An input beyond +/-vref, which the
# full-scale staircase reaches once the reference sags at the pins, widens
# that range by four times its excess, because no code can bring it back.
variable residue::margin 0.6e-3

proc residue::code_error {record} {
    variable margin
    set vref [dict get $record vref]
    set excess [expr {max(0.0, abs([dict get $record vin]) - $vref)}]
    set range [expr {$vref + 4.0 * ($excess + $margin)}]
    set out_of_range [expr {abs([dict get $record res]) > $range}]
    set far [expr {abs([dict get $record code] - [dict get $record ideal]) > 1}]
    return [expr {$out_of_range || $far}]
}

# Largest input-referred residue error over the records, in volts.
proc residue::worst_error {records} {
    if {[llength $records] == 0} {
        error "no conversion to judge"
    }
    set worst 0.0
    foreach record $records {
        set worst [expr {max($worst, [dict get $record error])}]
    }
    return $worst
}

# Figures are printed in the form that signoff reads.
proc residue::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Command line of a measurement script: one numeric argument, then the record,
# which defaults to record in $SIGNOFF_DIR. Prints the figures that command
# returns, or exits non-zero.
proc residue::main {script argument type record command} {
    global argv env
    set usage "usage: tclsh meas/$script $argument \[FILE\]"
    if {[llength $argv] < 1 || ![string is $type -strict [lindex $argv 0]]} {
        puts stderr $usage
        exit 2
    }
    if {[llength $argv] > 1} {
        set path [lindex $argv 1]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) $record]
    } else {
        puts stderr "$script: no FILE and no SIGNOFF_DIR"
        exit 2
    }
    if {[catch {{*}$command $path [lindex $argv 0]} figures]} {
        puts stderr "$script: $figures"
        exit 1
    }
    dict for {name value} $figures {
        figure $name $value
    }
}
