#------------------------------------------------------------------------------
# seq_record.tcl  Synthetic transistor-level records of vs_seq
#------------------------------------------------------------------------------
# seq_record returns a table in the format that bench/seq_tran.sp writes, with
# the stimulus of that bench and outputs placed by hand. Options:
#   -ready_edge N    PH1 edge after each release that raises READY (default 8)
#   -delay S         output delay after its event (default 1 ns)
#   -glitch {C T}    3 ns pulse on column C (pd_sync, ready, otarst) at time T
#   -stop S          end of the record (default 7 us)
# Every edge is a 2 ns linear ramp, so that the crossing read back from a
# 1 ns grid is the time placed here.

proc seq_record {args} {
    array set option {-ready_edge 8 -delay 1e-9 -glitch {} -stop 7e-6}
    array set option $args

    set vdd    1.8
    set period 400e-9
    set d      $option(-delay)

    # Stimulus of the bench, at the sequencer pins
    set ph1 {}
    for {set k 0} {$k < 18} {incr k} {
        lappend ph1 [expr {100e-9 + $k * $period}] [expr {295e-9 + $k * $period}]
    }
    set pd {502e-9 3850e-9 4050e-9}

    # Outputs
    set first [expr {900e-9 + ($option(-ready_edge) - 1) * $period}]
    set second [expr {4100e-9 + ($option(-ready_edge) - 1) * $period}]
    set pd_sync [list [expr {1300e-9 + $d}] [expr {3850e-9 + $d}] [expr {4500e-9 + $d}]]
    set ready   [list [expr {$first + $d}] [expr {3850e-9 + $d}] [expr {$second + $d}]]
    set otarst  {}
    foreach time $ready {
        lappend otarst [expr {$time + 0.2e-9}]
    }
    if {$option(-glitch) ne {}} {
        lassign $option(-glitch) column time
        set $column [lsort -real [concat [set $column] $time [expr {$time + 3e-9}]]]
    }

    set signals [list $ph1 0 $pd 1 $pd_sync 1 $ready 0 $otarst 1]
    set text "time v(ph1) v(pd) v(pd_sync) v(ready) v(otarst)\n"
    set steps [expr {int(round($option(-stop) / 1e-9))}]
    for {set i 0} {$i <= $steps} {incr i} {
        set t [expr {$i * 1e-9}]
        set row [list [format %.10e $t]]
        foreach {toggles level} $signals {
            set value [expr {$level ? $vdd : 0.0}]
            foreach toggle $toggles {
                set ramp [expr {($t - $toggle + 1e-9) / 2e-9}]
                if {$ramp <= 0} {
                    break
                }
                set ramp [expr {min($ramp, 1.0)}]
                set target [expr {$level ? 0.0 : $vdd}]
                set value [expr {$value + ($target - $value) * $ramp}]
                set level [expr {!$level}]
            }
            lappend row [format %.10e $value]
        }
        append text [join $row " "] \n
    }
    return $text
}
