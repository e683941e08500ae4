#------------------------------------------------------------------------------
# synthetic.tcl  Synthetic stage records with known residue errors
#------------------------------------------------------------------------------
# write_stage_table writes a table in the stage bench's format. Options:
#   -conversions N    conversions after READY (default 8)
#   -errors {k e}     residue error e (volts, input-referred, signed) on conversion k
#   -codes {k d}      code forced to d on conversion k
#   -residues {k v}   residue forced to v on conversion k
#   -ready 1          0 leaves READY low for the whole record
#   -drift V          input slope during PH1 (V/s), so the sampling edge matters
#   -power {pvdd pvrefp pvrefn pvcm}  constant source powers (W)
#   -common V         output common mode against VCM during PH2 (V)
# Conversion 0 is the first one after READY. Two conversions run before READY
# with large errors, which the measurement must ignore.

proc write_stage_table {path args} {
    array set option {
        -conversions 8 -errors {} -codes {} -residues {} -ready 1 -drift 0.0
        -power {1.0e-3 2.0e-5 -3.0e-5 1.0e-5} -common 0.0
    }
    array set option $args

    set period 400e-9
    set step 0.5e-9
    set vdd 1.8
    set vref 0.6
    set before 2
    set total [expr {$before + $option(-conversions)}]
    set ready_time [expr {$before * $period - 100e-9}]
    array set error $option(-errors)
    array set forced_code $option(-codes)
    array set forced_residue $option(-residues)
    lassign $option(-power) pvdd pvrefp pvrefn pvcm

    set channel [open $path w]
    puts $channel "# Written by tests/cases/synthetic.tcl"
    puts $channel "time vin res cm vref c0 c1 c2 c3 c4 c5 ph1e ph2 ready vdd pvdd pvrefp pvrefn pvcm"
    set samples [expr {int($total * $period / $step)}]
    for {set i 0} {$i <= $samples} {incr i} {
        set t [expr {$i * $step}]
        set k [expr {int($t / $period)}]
        set phase [expr {$t - $k * $period}]

        # Staircase input, stepping mid-PH2, with a drift inside PH1
        set level [expr {-0.55 + 0.1375 * ($k % 9)}]
        set vin [expr {$level + $option(-drift) * min($phase, 189.5e-9)}]
        set sampled [expr {$level + $option(-drift) * 189.5e-9}]

        set ph1e [expr {$phase >= 1e-9 && $phase < 190e-9 ? $vdd : 0.0}]
        set ph2 [expr {$phase >= 200e-9 && $phase < 395e-9 ? $vdd : 0.0}]
        set ready [expr {$option(-ready) && $t >= $ready_time ? $vdd : 0.0}]

        # Code and residue of the conversion in progress
        set index [expr {$k - $before}]
        set d [expr {max(-3, min(3, round(4.0 * $sampled / $vref)))}]
        if {[info exists forced_code($index)]} {
            set d $forced_code($index)
        }
        set planted [expr {$index < 0 ? 2e-3 : 0.0}]
        if {[info exists error($index)]} {
            set planted $error($index)
        }
        set res [expr {4.0 * $sampled - $d * $vref + 4.0 * $planted}]
        if {[info exists forced_residue($index)]} {
            set res $forced_residue($index)
        }
        if {$phase < 201e-9} {
            set res 0.0
        }
        set bits {}
        for {set b 0} {$b < 6} {incr b} {
            lappend bits [expr {$b < $d + 3 ? $vdd : 0.0}]
        }
        set cm [expr {$phase < 201e-9 ? 0.0 : $option(-common)}]
        puts $channel [join [list $t $vin $res $cm $vref {*}$bits $ph1e $ph2 $ready $vdd \
            $pvdd $pvrefp $pvrefn $pvcm] " "]
    }
    close $channel
}

# write_wake_table writes the two records of the wake bench: the resampled
# record at path and the supply record wake_supply.txt beside it. Options:
#   -errors {e0 e1 ...}   input-referred residue error of each conversion after
#                         release (volts); the last value repeats to the end
#   -currents {ivdd ivrefp ivrefn ivcm}   source currents in power-down (A)
#   -spike Q              a triangle of charge Q (C) and 0.2 ns base on ivdd
#                         every 100 ns from 52.1 ns, on points of its own
#                         between those of the 0.5 ns grid (default none)
#   -releases N           PD falls N times (default 1)
#   -periods N            periods after release (default 12)
# PD falls 2 ns after the PH1 rise of period 8. Sources draw 500 uA after
# release, which the power-down current must not include.
proc write_wake_table {path args} {
    array set option {
        -errors {5e-3 2e-3 1e-4} -currents {-1.0e-6 2.0e-7 -1.0e-7 3.0e-7}
        -spike 0.0 -releases 1 -periods 12
    }
    array set option $args

    set period 400e-9
    set step 0.5e-9
    set vdd 1.8
    set vref 0.6
    set vin 0.2
    set release [expr {8 * $period + 2e-9}]
    set total [expr {8 + $option(-periods)}]
    lassign $option(-currents) ivdd ivrefp ivrefn ivcm

    set channel [open $path w]
    puts $channel "# Written by tests/cases/synthetic.tcl"
    puts $channel "time vin res vref c0 c1 c2 c3 c4 c5 ph1e ph2 ready vdd pd"
    set supply [open [file join [file dirname $path] wake_supply.txt] w]
    puts $supply "# Written by tests/cases/synthetic.tcl"
    puts $supply "time ph2 pd vdd ivdd ivrefp ivrefn ivcm"
    set samples [expr {int($total * $period / $step)}]
    for {set i 0} {$i <= $samples} {incr i} {
        set t [expr {$i * $step}]
        set k [expr {int($t / $period)}]
        set phase [expr {$t - $k * $period}]

        set ph1e [expr {$phase >= 1e-9 && $phase < 190e-9 ? $vdd : 0.0}]
        set ph2 [expr {$phase >= 200e-9 && $phase < 395e-9 ? $vdd : 0.0}]
        set pd [expr {$t < $release ? $vdd : 0.0}]
        if {$option(-releases) > 1 && $k == 14} {
            set pd $vdd
        }
        set ready [expr {$t >= $release + 8 * $period - 2e-9 ? $vdd : 0.0}]

        set index [expr {$k - 8}]
        set planted 0.0
        if {$index >= 0} {
            set planted [lindex $option(-errors) [expr {min($index, [llength $option(-errors)] - 1)}]]
        }
        set d 1
        set res [expr {$phase < 201e-9 ? 0.0 : 4.0 * $vin - $d * $vref + 4.0 * $planted}]
        set bits [list $vdd $vdd $vdd $vdd 0.0 0.0]
        if {$t < $release} {
            set currents [list $ivdd $ivrefp $ivrefn $ivcm]
        } else {
            set currents {-5e-4 -5e-4 5e-4 -5e-4}
        }
        puts $channel [join [list $t $vin $res $vref {*}$bits $ph1e $ph2 $ready $vdd $pd] " "]
        puts $supply [join [list $t $ph2 $pd $vdd {*}$currents] " "]

        # A spike between this grid point and the next, drawn from VDD
        set start [expr {$t - fmod($t, 100e-9) + 52.1e-9}]
        if {$option(-spike) != 0.0 && $t < $release && $start > $t && $start + 0.2e-9 < $t + $step} {
            set peak [expr {-$option(-spike) / 0.1e-9}]
            foreach {at extra} [list $start 0.0 [expr {$start + 0.1e-9}] $peak [expr {$start + 0.2e-9}] 0.0] {
                puts $supply [join [list $at $ph2 $pd $vdd [expr {$ivdd + $extra}] \
                    $ivrefp $ivrefn $ivcm] " "]
            }
        }
    }
    close $channel
    close $supply
}
