#------------------------------------------------------------------------------
# model_records.tcl  Synthetic model bench records with known content
#------------------------------------------------------------------------------
# The records follow the model bench's files: agreement.txt, ramp.txt,
# backend.txt and the sndr_db line of command.log. Residues are ideal, with
# errors that differ between transistors and model by a known amount.

proc ideal_code {vin_mv} {
    set code 0
    foreach threshold {-375 -225 -75 75 225 375} {
        if {$vin_mv > $threshold} {
            incr code
        }
    }
    return [expr {$code - 3}]
}

proc write_agreement {path {levels 16}} {
    set channel [open $path w]
    puts $channel "level vin_mv transistor_code transistor_res_mv transistor_error_mv model_code model_res_mv model_error_mv"
    for {set level 0} {$level < $levels} {incr level} {
        set vin [expr {-600.0 + 1200.0 * $level / ($levels - 1)}]
        set code [ideal_code $vin]
        set transistor_error [expr {0.2 * sin($level)}]
        set model_error [expr {0.15 * sin($level)}]
        puts $channel [format "%d %.4f %d %.4f %.4f %d %.4f %.4f" $level $vin \
            $code [expr {4 * ($vin + $transistor_error) - 600.0 * $code}] $transistor_error \
            $code [expr {4 * ($vin + $model_error) - 600.0 * $code}] $model_error]
    }
    close $channel
}

proc write_ramp {path {points 241}} {
    set channel [open $path w]
    puts $channel "vin_mv code res_mv"
    for {set i 0} {$i < $points} {incr i} {
        set vin [expr {-600.0 + 1200.0 * $i / ($points - 1)}]
        set code [ideal_code $vin]
        puts $channel [format "%.3f %d %.4f" $vin $code [expr {4 * $vin - 600.0 * $code}]]
    }
    close $channel
}

# A coherent sine of amplitude fraction times 512 codes, quantised to 10 bits
proc sine_codes {{samples 1024} {cycles 251} {fraction 1.0}} {
    set pi [expr {acos(-1)}]
    set codes {}
    for {set n 0} {$n < $samples} {incr n} {
        set value [expr {512.0 * $fraction * sin(2 * $pi * $cycles * $n / $samples)}]
        lappend codes [expr {min(511, max(-512, int(floor($value))))}]
    }
    return $codes
}

# Codes are written as given, so that a test can plant a bad one
proc write_backend {path codes} {
    set channel [open $path w]
    puts $channel "sample vin_v dout"
    set n 0
    foreach code $codes {
        set vin [expr {[string is entier -strict $code] ? $code * 1.2 / 1024 : 0.0}]
        puts $channel [format "%d %.6f %s" $n $vin $code]
        incr n
    }
    close $channel
}

proc write_command_log {path {sndr 61.9}} {
    set channel [open $path w]
    puts $channel "model bench at tt"
    if {$sndr ne {}} {
        puts $channel "sndr_db = $sndr"
    }
    close $channel
}
