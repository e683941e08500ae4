#------------------------------------------------------------------------------
# spectrum.test  Output spectrum and SNDR on quantised sines
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas spectrum.tcl]
source [file join $root tests cases model_records.tcl]

set work [makeDirectory spectrum]

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc backend_with {name codes {edit {}}} {
    set path [file join $::work $name]
    write_backend $path $codes
    if {$edit ne {}} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set channel [open $path w]
        puts -nonewline $channel [string map $edit $text]
        close $channel
    }
    return $path
}

#==============================================================================
# Known answers
#==============================================================================
# An ideal 10-bit quantiser gives 6.02 N + 1.76 = 61.96 dB on a full-scale
# sine.
test sndr-10-bit {full-scale coherent sine quantised to 10 bits} -body {
    near [dict get [spectrum::analyse [sine_codes] 512] sndr_db] 61.96 0.3
} -result 1

test sndr-other-bin {the same on another coherent bin} -body {
    near [dict get [spectrum::analyse [sine_codes 1024 31] 512] sndr_db] 61.96 0.3
} -result 1

test sndr-half-scale {a sine 6 dB below full scale loses 6 dB of SNDR} -body {
    near [dict get [spectrum::analyse [sine_codes 1024 251 0.5] 512] sndr_db] 55.94 0.5
} -result 1

test signal-level {a full-scale sine reads 0 dBFS in its own bin} -body {
    set result [spectrum::analyse [sine_codes] 512]
    list [dict get $result signal_bin] [near [dict get $result signal_dbfs] 0.0 0.05]
} -result {251 1}

test bins {a record of N samples gives N/2 + 1 bins} -body {
    llength [dict get [spectrum::analyse [sine_codes] 512] dbfs]
} -result 513

test dc-offset {a DC offset changes nothing} -body {
    set shifted [lmap code [sine_codes 1024 251 0.9] {expr {$code + 40}}]
    near [dict get [spectrum::analyse $shifted 512] sndr_db] \
        [dict get [spectrum::analyse [sine_codes 1024 251 0.9] 512] sndr_db] 1e-6
} -result 1

#==============================================================================
# Records
#==============================================================================
test read-codes {codes are read from the dout column} -body {
    set codes [spectrum::read_codes [backend_with good.txt [sine_codes]] dout -512 511]
    expr {$codes eq [sine_codes]}
} -result 1

test read-missing {a missing record fails} -body {
    spectrum::read_codes [file join $work none.txt] dout -512 511
} -returnCodes error -match glob -result {*none.txt is missing}

test read-no-column {a record without dout fails} -body {
    spectrum::read_codes [file join $root tests cases backend_no_dout.txt] dout -512 511
} -returnCodes error -match glob -result {*has no column dout*}

test read-extra-field {a row with a field too many fails} -body {
    spectrum::read_codes [backend_with extra.txt [sine_codes] {"\n17 " "\n17 x "}] dout -512 511
} -returnCodes error -match glob -result {*line 19: 4 fields for 3 columns}

test read-garbled {a code that is not a number fails} -body {
    set codes [sine_codes]
    lset codes 3 12a
    spectrum::read_codes [backend_with garbled.txt $codes] dout -512 511
} -returnCodes error -match glob -result {*line 5: '12a' is not a number}

test read-nan {a code written as NaN fails} -body {
    set codes [sine_codes]
    lset codes 4 nan
    spectrum::read_codes [backend_with nan.txt $codes] dout -512 511
} -returnCodes error -match glob -result {*line 6: *}

test read-fraction {a code that is not whole fails} -body {
    set codes [sine_codes]
    lset codes 5 12.5
    spectrum::read_codes [backend_with fraction.txt $codes] dout -512 511
} -returnCodes error -match glob -result {*line 7: code '12.5' is not a whole number}

test read-range {a code beyond the 10-bit range fails} -body {
    set codes [sine_codes]
    lset codes 9 600
    spectrum::read_codes [backend_with range.txt $codes] dout -512 511
} -returnCodes error -match glob -result {*line 11: code 600 outside -512 to 511}

test read-short {a record of a few samples fails} -body {
    spectrum::read_codes [backend_with short.txt [lrange [sine_codes] 0 9]] dout -512 511
} -returnCodes error -match glob -result {*holds 10 rows, at least 64 expected}

test no-signal {a record of one code holds no signal and fails} -body {
    spectrum::analyse [lrepeat 1024 7] 512
} -returnCodes error -result {the record holds no signal}

cleanupTests
