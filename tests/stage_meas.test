#------------------------------------------------------------------------------
# stage_meas.test  Residue, code and power figures on synthetic records
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas stage.tcl]
source [file join $root tests cases synthetic.tcl]

set work [makeDirectory stage_meas]

proc figures_of {args} {
    set path [file join $::work record.txt]
    write_stage_table $path {*}$args
    return [stage_figures $path 8]
}

proc near {a b {tolerance 1e-6}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

#==============================================================================
# Known answers
#==============================================================================
test clean-record {no planted error gives zero error and zero code errors} -body {
    set f [figures_of]
    list [near [dict get $f residue_error_mv] 0.0] [dict get $f code_errors] [dict get $f conversions]
} -result {1 0 8}

test known-error {0.2 mV at the input is read as 0.2, not 0.8 or 0.1} -body {
    set f [figures_of -errors {5 0.2e-3}]
    near [dict get $f residue_error_mv] 0.2
} -result 1

test negative-error {a negative error counts by magnitude} -body {
    set f [figures_of -errors {2 -0.25e-3}]
    near [dict get $f residue_error_mv] 0.25
} -result 1

test errors-before-ready {conversions before READY are left out} -body {
    set f [figures_of -errors {3 0.1e-3}]
    near [dict get $f residue_error_mv] 0.1
} -result 1

test sampling-edge {the input is taken at the PH1E fall, not its rise} -body {
    set f [figures_of -drift 1e5]
    near [dict get $f residue_error_mv] 0.0
} -result 1

test chosen-code {the error is taken against the code chosen, not the ideal one} -body {
    set f [figures_of -codes {4 1}]
    list [near [dict get $f residue_error_mv] 0.0] [dict get $f code_errors]
} -result {1 0}

#==============================================================================
# Worst of several, in both orders
#==============================================================================
test worst-first {larger error first} -body {
    set f [figures_of -errors {1 0.3e-3 6 0.1e-3}]
    near [dict get $f residue_error_mv] 0.3
} -result 1

test worst-last {larger error last} -body {
    set f [figures_of -errors {1 0.1e-3 6 0.3e-3}]
    near [dict get $f residue_error_mv] 0.3
} -result 1

test output-common-mode {a 5 mV common-mode offset is read as 5 mV} -body {
    set f [figures_of -common 5e-3]
    near [dict get $f output_cm_mv] 5.0
} -result 1

test output-common-mode-negative {a negative offset counts by magnitude} -body {
    set f [figures_of -common -3e-3]
    near [dict get $f output_cm_mv] 3.0
} -result 1

test start-worst {output at the PH2 rise is zero on a clean record} -body {
    set f [figures_of]
    near [dict get $f ph2_start_mv] 0.0
} -result 1

#==============================================================================
# Code errors
#==============================================================================
test code-one-level {a code one level from the ideal is no code error} -body {
    set f [figures_of -codes {3 0}]
    list [residue::ideal_code 0.1375 0.6] [dict get $f code_errors]
} -result {1 0}

test code-two-levels {a code two levels off is a code error, residue in range} -body {
    dict get [figures_of -codes {3 -1} -residues {3 0.1}] code_errors
} -result 1

test residue-out-of-range {a residue beyond VREF is a code error} -body {
    dict get [figures_of -residues {7 0.65}] code_errors
} -result 1

test residue-negative-out-of-range {and below -VREF too} -body {
    dict get [figures_of -residues {7 -0.65}] code_errors
} -result 1

test residue-margin-inside {a residue 2.0 mV past VREF at the output is no code error} -body {
    residue::code_error [dict create vin 0.59 vref 0.6 res 0.602 code 3 ideal 3]
} -result 0

test residue-margin-outside {a residue 3.0 mV past VREF at the output is a code error} -body {
    residue::code_error [dict create vin 0.59 vref 0.6 res 0.603 code 3 ideal 3]
} -result 1

test over-range-input {an input 6 mV past VREF widens the range by 24 mV} -body {
    list [residue::code_error [dict create vin 0.606 vref 0.6 res 0.625 code 3 ideal 3]] \
        [residue::code_error [dict create vin 0.606 vref 0.6 res 0.628 code 3 ideal 3]]
} -result {0 1}

test over-range-input-negative {the same below -VREF} -body {
    list [residue::code_error [dict create vin -0.606 vref 0.6 res -0.625 code -3 ideal -3]] \
        [residue::code_error [dict create vin -0.606 vref 0.6 res -0.628 code -3 ideal -3]]
} -result {0 1}

#==============================================================================
# Power
#==============================================================================
test power-sum {source powers add by magnitude} -body {
    set f [figures_of -power {1.0e-3 2.0e-5 -3.0e-5 1.0e-5}]
    near [dict get $f power_mw] 1.06
} -result 1

test power-order {the same sum with the sources swapped} -body {
    set f [figures_of -power {1.0e-3 -3.0e-5 1.0e-5 2.0e-5}]
    near [dict get $f power_mw] 1.06
} -result 1

#==============================================================================
# Records that must fail
#==============================================================================
test missing-file {a missing record fails} -body {
    stage_figures [file join $work none.txt] 8
} -returnCodes error -match glob -result {*missing*}

test missing-column {a record without the residue column fails} -body {
    stage_figures [file join $root tests cases stage_missing_column.txt] 1
} -returnCodes error -match glob -result {*no column res*}

test garbled-value {a garbled number fails} -body {
    stage_figures [file join $root tests cases stage_garbled.txt] 1
} -returnCodes error -match glob -result {*not a number*}

test short-row {a row with a field missing fails} -body {
    stage_figures [file join $root tests cases stage_short_row.txt] 1
} -returnCodes error -match glob -result {*fields*}

test no-ready {a record in which READY never rises fails} -body {
    figures_of -ready 0
} -returnCodes error -match glob -result {*READY never rose*}

test too-few {fewer conversions than asked for fails} -body {
    set path [file join $work record.txt]
    write_stage_table $path -conversions 4
    stage_figures $path 8
} -returnCodes error -match glob -result {*4 conversions after READY, 8 expected*}

test bad-direction {an unknown edge direction fails} -body {
    residue::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test outside-record {sampling outside the record fails} -body {
    residue::sample {0 1 2} {0 1 2} 3
} -returnCodes error -match glob -result {*outside*}

#==============================================================================
# Command line
#==============================================================================
test command-figures {the script prints name = number lines} -body {
    set path [file join $work record.txt]
    write_stage_table $path -errors {3 0.2e-3}
    exec tclsh [file join $root meas stage.tcl] 8 $path
} -match regexp -result {residue_error_mv = 0\.2\n}

test command-fails {the script exits non-zero on a bad record} -body {
    exec tclsh [file join $root meas stage.tcl] 8 [file join $work none.txt]
} -returnCodes error -match glob -result {*missing*}

cleanupTests
