#------------------------------------------------------------------------------
# spectrum.tcl  Output spectrum and SNDR of a coherent sine record
#------------------------------------------------------------------------------
package require Tcl 8.6
package require math::fourier

namespace eval spectrum {
    namespace export *
}

#==============================================================================
# Records
#==============================================================================
# NaN makes expr raise an error, so it is caught rather than compared.
proc spectrum::finite {value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} result]} {
        return 0
    }
    return $result
}

# Reads a table with a header line of column names and one numeric row a
# line. Returns a dict of column name to list of values. Every name in want
# must be present, every row complete, and at least least_rows rows given.
proc spectrum::read_columns {path want {least_rows 2}} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne {}} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "$path is empty"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $want {
        if {$name ni $names} {
            error "$path has no column $name (columns: [join $names { }])"
        }
    }
    set rows [expr {[llength $lines] - 1}]
    if {$rows < $least_rows} {
        error "$path holds $rows rows, at least $least_rows expected"
    }

    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "$path, line $number: [llength $values] fields for [llength $names] columns"
        }
        foreach name $names value $values {
            if {![finite $value]} {
                error "$path, line $number: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Output codes of a back-end record, checked to be whole and within the
# converter's range.
proc spectrum::read_codes {path column low high} {
    set codes [dict get [read_columns $path [list $column] 64] $column]
    set number 1
    foreach code $codes {
        incr number
        if {![string is entier -strict $code]} {
            error "$path, line $number: code '$code' is not a whole number"
        }
        if {$code < $low || $code > $high} {
            error "$path, line $number: code $code outside $low to $high"
        }
    }
    return $codes
}

#==============================================================================
# Spectrum
#==============================================================================
# One-sided spectrum of a record of N samples, bins 0 to N/2. Each bin gives
# the power of a sine as a fraction of one of amplitude full_scale, so a
# full-scale sine reads 0 dBFS in its bin. No window is applied: the record
# must hold a whole number of cycles.
proc spectrum::analyse {codes full_scale} {
    set count [llength $codes]
    if {$count < 64} {
        error "$count samples, at least 64 needed"
    }
    set mean [expr {[tcl::mathop::+ {*}$codes] / double($count)}]
    set data {}
    foreach code $codes {
        lappend data [list [expr {$code - $mean}] 0.0]
    }
    set transform [math::fourier::dft $data]

    set reference [expr {(0.5 * $count * $full_scale) ** 2}]
    # The Nyquist bin has no mirror image, so it counts half.
    set powers {}
    set half [expr {$count / 2}]
    for {set k 0} {$k <= $half} {incr k} {
        lassign [lindex $transform $k] re im
        set power [expr {($re * $re + $im * $im) / $reference}]
        if {$k == $half && $count % 2 == 0} {
            set power [expr {$power / 2.0}]
        }
        lappend powers $power
    }

    # Signal is the largest bin above DC. Noise and distortion are every
    # other bin above DC.
    set signal_bin 1
    for {set k 2} {$k <= $half} {incr k} {
        if {[lindex $powers $k] > [lindex $powers $signal_bin]} {
            set signal_bin $k
        }
    }
    set signal [lindex $powers $signal_bin]
    set noise [expr {[tcl::mathop::+ {*}[lrange $powers 1 end]] - $signal}]
    if {$signal <= 0} {
        error "the record holds no signal"
    }
    if {$noise <= 0} {
        error "the record holds no noise, so its SNDR is unbounded"
    }

    set dbfs {}
    foreach power $powers {
        lappend dbfs [expr {$power > 0 ? 10.0 * log10($power) : -400.0}]
    }
    return [dict create dbfs $dbfs signal_bin $signal_bin \
        signal_dbfs [expr {10.0 * log10($signal)}] \
        sndr_db [expr {10.0 * log10($signal / $noise)}]]
}
