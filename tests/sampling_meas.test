#------------------------------------------------------------------------------
# sampling_meas.test  Sampling error, delay and split on synthetic records
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas sampling.tcl]
source [file join $root tests cases sampling_synthetic.tcl]

set work [makeDirectory sampling_meas]

proc figures_of {args} {
    set path [file join $::work record.txt]
    write_sampling_record $path {*}$args
    return [sampling_figures $path 16]
}

# Figures are in mV and ns, and the record's nine digits leave about 1e-5.
proc near {a b {tolerance 1e-5}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# Share of one sample's own error that the fitted sine and offset take over at
# sample j, for an error at sample i: (1 + 2 cos(theta_i - theta_j)) / 16 on
# 16 evenly spaced phases.
proc leverage {i j} {
    set pi [expr {acos(-1.0)}]
    return [expr {(1.0 + 2.0 * cos(2.0 * $pi * ($i - $j) / 16.0)) / 16.0}]
}

#==============================================================================
# Known answers
#==============================================================================
test clean-record {an ideal sampler leaves no error} -body {
    set f [figures_of]
    list [near [dict get $f sampling_error_mv] 0.0] [near [dict get $f static_error_mv] 0.0] \
         [near [dict get $f slope_error_mv] 0.0] [near [dict get $f sampling_gain] 1.0]
} -result {1 1 1 1}

test delay-gain-offset {a delay of 1.5 ns, gain 0.998 and offset 0.3 mV are read back} -body {
    set f [figures_of -delay 1.5e-9 -gain 0.998 -offset 0.3e-3]
    list [near [dict get $f sampling_delay_ns] 1.5] [near [dict get $f slow_delay_ns] 1.5] \
         [near [dict get $f sampling_gain] 0.998] [near [dict get $f sampling_offset_mv] 0.3] \
         [near [dict get $f sampling_error_mv] 0.0]
} -result {1 1 1 1 1}

test delay-sign {a sampler that leads reads a negative delay} -body {
    set f [figures_of -delay -0.4e-9]
    near [dict get $f sampling_delay_ns] -0.4
} -result 1

test tone {the fast tone is 7/16 of 2.5 MHz} -body {
    near [dict get [figures_of] tone_mhz] 1.09375
} -result 1

test one-sample {0.2 mV on one sample keeps 13/16 of it after the fit, not 0.4 or 0.1} -body {
    set f [figures_of -static {5 0.2e-3}]
    list [near [dict get $f sampling_error_mv] [expr {0.2 * 13.0 / 16.0}]] \
         [near [dict get $f static_error_mv] [expr {0.2 * 13.0 / 16.0}]] \
         [near [dict get $f slope_error_mv] 0.0]
} -result {1 1 1}

test one-sample-negative {a negative error counts by magnitude} -body {
    set f [figures_of -static {11 -0.2e-3}]
    near [dict get $f sampling_error_mv] [expr {0.2 * 13.0 / 16.0}]
} -result 1

# cos(theta) sin(theta)^2 is cos(theta)/4 - cos(3 theta)/4, and the fit takes
# the first term, so 0.1 mV at the fast tone's 7 cycles leaves
# 0.7/4 * cos(2 pi/32) mV, and the slow run a seventh of it.
test slope-error {an error that follows the slope is read as slope, not static} -body {
    set f [figures_of -slope 0.1e-3]
    set expected [expr {0.7 / 4.0 * cos(acos(-1.0) / 16.0)}]
    list [near [dict get $f sampling_error_mv] $expected] [near [dict get $f slope_error_mv] $expected] \
         [near [dict get $f static_error_mv] 0.0] [near [dict get $f slow_error_mv] [expr {$expected / 7.0}]]
} -result {1 1 1 1}

test split-both {a static and a slope error are told apart} -body {
    set f [figures_of -slope 0.1e-3 -static {3 0.2e-3}]
    list [near [dict get $f slope_error_mv] [expr {0.7 / 4.0 * cos(acos(-1.0) / 16.0)}]] \
         [near [dict get $f static_error_mv] [expr {0.2 * 13.0 / 16.0}]]
} -result {1 1}

test runs-swapped {the slow run written first gives the same figures} -body {
    set a [figures_of -slope 0.1e-3 -static {3 0.2e-3}]
    set b [figures_of -slope 0.1e-3 -static {3 0.2e-3} -runs {1 7}]
    list [near [dict get $a sampling_error_mv] [dict get $b sampling_error_mv]] \
         [near [dict get $a static_error_mv] [dict get $b static_error_mv]]
} -result {1 1}

#==============================================================================
# Worst of several, in both orders
#==============================================================================
test worst-first {larger error first} -body {
    set f [figures_of -static {2 0.3e-3 9 0.1e-3}]
    set expected [expr {0.3 - 0.3 * [leverage 2 2] - 0.1 * [leverage 9 2]}]
    near [dict get $f sampling_error_mv] $expected
} -result 1

test worst-last {larger error last} -body {
    set f [figures_of -static {2 0.1e-3 9 0.3e-3}]
    set expected [expr {0.3 - 0.3 * [leverage 9 9] - 0.1 * [leverage 2 9]}]
    near [dict get $f sampling_error_mv] $expected
} -result 1

#==============================================================================
# Records that must fail
#==============================================================================
test missing-file {a missing record fails} -body {
    sampling_figures [file join $work none.txt] 16
} -returnCodes error -match glob -result {*missing*}

test missing-column {a record without the residue column fails} -body {
    sampling_figures [file join $root tests cases sampling_missing_column.txt] 2
} -returnCodes error -match glob -result {*no column residue_v*}

test garbled-value {a garbled number fails} -body {
    sampling_figures [file join $root tests cases sampling_garbled.txt] 2
} -returnCodes error -match glob -result {*not a number*}

test one-run {a record with the fast run alone fails} -body {
    figures_of -runs {7}
} -returnCodes error -match glob -result {*1 runs*}

test too-few {fewer conversions than asked for fails} -body {
    set path [file join $work record.txt]
    write_sampling_record $path -count 12
    sampling_figures $path 16
} -returnCodes error -match glob -result {*12 conversions, 16 expected*}

test residue-beyond {a residue beyond the reference fails} -body {
    figures_of -residue {0 4 -0.61}
} -returnCodes error -match glob -result {*beyond the reference*}

test codes-differ {runs that took different codes at one phase fail} -body {
    figures_of -codes {1 1 3}
} -returnCodes error -match glob -result {*took codes*}

test same-tone {two runs of one tone fail} -body {
    figures_of -runs {7 7}
} -returnCodes error -match glob -result {*1 runs*}

#==============================================================================
# Command line
#==============================================================================
test command-figures {the script prints name = number lines} -body {
    set path [file join $work record.txt]
    write_sampling_record $path -delay 1e-9
    exec tclsh [file join $root meas sampling.tcl] 16 $path
} -match regexp -result {sampling_delay_ns = 1\n}

test command-fails {the script exits non-zero on a bad record} -body {
    exec tclsh [file join $root meas sampling.tcl] 16 [file join $work none.txt]
} -returnCodes error -match glob -result {*missing*}

cleanupTests
