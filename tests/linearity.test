#------------------------------------------------------------------------------
# linearity.test  DNL and INL from capacitor ratios
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas linearity.tcl]

set work [makeDirectory linearity_meas]

proc near {a b {tolerance 1e-6}} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# The array bench's lines, each ratio given as the deck prints it
proc array_record {args} {
    set figures [dict create sample_ratio_p 4.0 sample_ratio_n 4.0]
    foreach side {p n} {
        foreach unit {1 2 3} {
            dict set figures unit_ratio_${side}${unit}_pct 0.0
        }
    }
    set figures [dict merge $figures $args]
    set path [file join $::work run.log]
    set channel [open $path w]
    puts $channel "Circuit: valor-stage MDAC array"
    dict for {name value} $figures {
        puts $channel "$name = $value"
    }
    close $channel
    return $path
}

proc figures_of {args} {
    return [linearity::figures [array_record {*}$args]]
}

# DNL of one code from a ramp of the given stage ratios
proc dnl_at {code gain w1 w2 w3} {
    set result [linearity::ramp [dict create gain $gain weights [list $w1 $w2 $w3]] 0.6]
    return [dict get [dict get $result dnl] $code]
}

#==============================================================================
# Static stage
#==============================================================================
test convert-ideal {an ideal stage gives 4 vin - D vref} -body {
    set stage [dict create gain 4.0 weights {1.0 1.0 1.0}]
    lassign [linearity::convert 0.1 0.6 $stage] code residue
    lassign [linearity::convert -0.3 0.6 $stage] code2 residue2
    list $code [near $residue -0.2] $code2 [near $residue2 0.0]
} -result {1 1 -2 1}

test convert-units {a positive code adds unit 1 first, a negative one subtracts it} -body {
    set stage [dict create gain 4.0 weights {1.01 1.02 1.03}]
    lassign [linearity::convert 0.1 0.6 $stage] - up
    lassign [linearity::convert -0.1 0.6 $stage] - down
    lassign [linearity::convert 0.3 0.6 $stage] - up2
    list [near $up [expr {0.4 - 1.01 * 0.6}]] [near $down [expr {-0.4 + 1.01 * 0.6}]] \
         [near $up2 [expr {1.2 - 2.03 * 0.6}]]
} -result {1 1 1}

test weights-mean {each stage ratio is the mean of the two sides} -body {
    set f [figures_of unit_ratio_p1_pct 1.0 unit_ratio_n1_pct 0.0 sample_ratio_p 4.04 sample_ratio_n 4.0]
    list [near [dict get $f unit1_error_pct] 0.5] [near [dict get $f gain_error_pct] 0.5]
} -result {1 1}

#==============================================================================
# Known answers
#==============================================================================
test ideal {matched units leave no DNL, INL or missing code} -body {
    set f [figures_of]
    list [expr {[dict get $f dnl_lsb] < 0.005}] [expr {[dict get $f inl_lsb] < 0.005}] \
         [dict get $f missing_codes]
} -result {1 1 0}

# Unit 1 at 1.005 moves every code of D = 1 and above by 0.005 x 128 LSB, so
# the code at the D = 0 to 1 transition is 0.64 LSB wide, not 0.32 or 1.28.
test unit1-high {unit 1 0.5 % high widens codes 63 and -64 by 0.64 LSB} -body {
    list [near [dnl_at 63 4.0 1.005 1.0 1.0] 0.64 0.01] [near [dnl_at -64 4.0 1.005 1.0 1.0] 0.64 0.01] \
         [near [dict get [figures_of unit_ratio_p1_pct 0.5 unit_ratio_n1_pct 0.5] dnl_lsb] 0.64 0.01]
} -result {1 1 1}

test unit1-low {unit 1 0.5 % low narrows codes 64 and -65 by 0.64 LSB} -body {
    list [near [dnl_at 64 4.0 0.995 1.0 1.0] -0.64 0.01] [near [dnl_at -65 4.0 0.995 1.0 1.0] -0.64 0.01]
} -result {1 1}

test one-side {1 % on one side's unit 1 reads as 0.5 % of the stage} -body {
    near [dict get [figures_of unit_ratio_p1_pct 1.0] dnl_lsb] 0.64 0.01
} -result 1

test unit2 {unit 2 moves only the D = 1 to 2 transitions} -body {
    list [near [dnl_at 191 4.0 1.0 1.005 1.0] 0.64 0.01] [near [dnl_at -192 4.0 1.0 1.005 1.0] 0.64 0.01] \
         [near [dnl_at 63 4.0 1.0 1.005 1.0] 0.0 0.01]
} -result {1 1 1}

test unit3 {unit 3 moves only the D = 2 to 3 transitions} -body {
    list [near [dnl_at 319 4.0 1.0 1.0 1.005] 0.64 0.01] [near [dnl_at 191 4.0 1.0 1.0 1.005] 0.0 0.01]
} -result {1 1}

# The back end's codes follow the residue's slope, so Cs/Cf alone scales the
# whole transfer and leaves the codes evenly spaced.
test gain-alone {a gain error reads as gain, not as DNL} -body {
    set f [figures_of sample_ratio_p 4.02 sample_ratio_n 4.02]
    list [near [dict get $f gain_error_pct] 0.5] [expr {[dict get $f dnl_lsb] < 0.01}] \
         [expr {[dict get $f inl_lsb] < 0.01}]
} -result {1 1 1}

# The codes of D = 1 and above sit 0.64 LSB late and those of D = -1 and
# below 0.64 LSB early. With the end points fitted, INL peaks near 0.56 LSB
# beside the D = 0 range, not at 1.28.
test inl-unit1 {INL of unit 1 at 1.005} -body {
    set f [figures_of unit_ratio_p1_pct 0.5 unit_ratio_n1_pct 0.5]
    near [dict get $f inl_lsb] 0.56 0.01
} -result 1

test missing {unit 1 1 % low skips codes 64 and -65} -body {
    set result [linearity::ramp [dict create gain 4.0 weights {0.99 1.0 1.0}] 0.6]
    list [dict get $result missing] [near [dict get [dict get $result dnl] 64] -1.0] \
         [near [dict get [dict get $result dnl] -65] -1.0]
} -result {2 1 1}

test worst-order {the worst value is found in either order} -body {
    list [linearity::worst {1 -0.7 2 0.3}] [linearity::worst {1 0.3 2 -0.7}]
} -result {0.7 0.7}

#==============================================================================
# Inputs that can't be judged
#==============================================================================
test missing-file {a missing record fails} -body {
    linearity::figures [file join $work none.log]
} -returnCodes error -match glob -result {*is missing}

test missing-ratio {a record without a sample ratio fails} -body {
    linearity::figures [file join $root tests cases linearity_no_sample_ratio.log]
} -returnCodes error -match glob -result {*holds no sample_ratio_n}

test garbled-ratio {a ratio that is not a number fails} -body {
    linearity::figures [file join $root tests cases linearity_garbled.log]
} -returnCodes error -match glob -result {*unit_ratio_p2_pct = nan is not a number}

test zero-sample {a sample ratio of zero fails} -body {
    figures_of sample_ratio_p 0
} -returnCodes error -match glob -result {*is not positive}

test reference {a reference that is not positive fails} -body {
    linearity::ramp [dict create gain 4.0 weights {1.0 1.0 1.0}] 0.0
} -returnCodes error -match glob -result {*is not positive}

cleanupTests
