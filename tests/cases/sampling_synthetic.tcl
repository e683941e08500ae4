#------------------------------------------------------------------------------
# sampling_synthetic.tcl  Synthetic sampling records with known errors
#------------------------------------------------------------------------------
# write_sampling_record writes a record in the sampling bench's format: a
# 0.6 V tone of 7 and then of 1 cycles in 16 conversions at 2.5 MS/s, each
# sample half a phase step off the peaks, and the ideal code of each sample.
# Options:
#   -count N          conversions of each run (default 16)
#   -runs {7 1}       cycles of each run, in the order written
#   -gain G           gain of the ideal sampler (default 1)
#   -delay S          its delay, seconds (default 0)
#   -offset V         its offset, volts at the input (default 0)
#   -static {k e}     error e (volts at the input) at phase k in every run
#   -slope B          error of B * cycles * cos(theta) * sin(theta)^2 in each run
#   -residue {r k v}  residue of conversion k of run r forced to v
#   -codes {r k d}    code of conversion k of run r forced to d

proc write_sampling_record {path args} {
    array set option {
        -count 16 -runs {7 1} -gain 1.0 -delay 0.0 -offset 0.0 -static {} -slope 0.0
        -residue {} -codes {}
    }
    array set option $args
    array set static $option(-static)
    set pi [expr {acos(-1.0)}]
    set period 400e-9
    set amplitude 0.6
    set vref 0.594

    set channel [open $path w]
    puts $channel "# Written by tests/cases/sampling_synthetic.tcl"
    puts $channel "conversion cycles time_s phase_rad amplitude_v code residue_v vref_v"
    set conversion 0
    set run 0
    foreach cycles $option(-runs) {
        set omega [expr {2.0 * $pi * $cycles / (16 * $period)}]
        for {set k 0} {$k < $option(-count)} {incr k} {
            set time [expr {(2 + $k) * $period + 192.6e-9}]
            set step [expr {($cycles * $k) % 16}]
            set theta [expr {2.0 * $pi * (floor($cycles * $k / 16.0) + ($step + 0.5) / 16.0)}]
            set sampled [expr {$option(-gain) * $amplitude * sin($theta - $omega * $option(-delay)) \
                + $option(-offset) + $option(-slope) * $cycles * cos($theta) * sin($theta) ** 2}]
            if {[info exists static($step)]} {
                set sampled [expr {$sampled + $static($step)}]
            }
            set code [expr {max(-3, min(3, round(4.0 * $amplitude * sin($theta) / 0.6)))}]
            foreach {r j d} $option(-codes) {
                if {$r == $run && $j == $k} {
                    set code $d
                }
            }
            set residue [expr {4.0 * $sampled - $code * $vref}]
            foreach {r j v} $option(-residue) {
                if {$r == $run && $j == $k} {
                    set residue $v
                }
            }
            puts $channel [format "%d %d %.9e %.9e %.4f %d %.9e %.6f" $conversion $cycles $time \
                $theta $amplitude $code $residue $vref]
            incr conversion
        }
        incr run
    }
    close $channel
}
