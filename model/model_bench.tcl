#------------------------------------------------------------------------------
# model_bench.tcl  Stage model from block runs, checked on transistors
#------------------------------------------------------------------------------
set root [pwd]
source [file join $root meas residue.tcl]
source [file join $root meas model.tcl]
source [file join $root model model_params.tcl]
source [file join $root meas deck.tcl]

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

proc read_text {file} {
    if {[catch {deck::read_text $file} text]} {
        fail $text
    }
    return $text
}

#==============================================================================
# Inputs
#==============================================================================
set kit_verilog $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set sources [list $kit_verilog/primitives.v $kit_verilog/sky130_fd_sc_hd.v rtl/vs_seq.sv \
                  model/vs_stage_model.sv bench/model_tb.sv]
set decks {
    array  bench/array_cp.sp
    loop   bench/loop.sp
    track  bench/track.sp
    mdac   bench/mdac.sp
    subadc bench/subadc.sp
    noise  bench/noise.sp
}
foreach file [concat $sources [dict values $decks] bench/stage.sp] {
    if {![file readable $file]} {
        fail "missing $file"
    }
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || ![file readable $env($name)]} {
        fail "$name does not name a readable file"
    }
}
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "tt"}]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join build model $corner]
}
file mkdir $work
set work [file normalize $work]

#==============================================================================
# Transistor runs
#==============================================================================
proc run_deck {name deck {edits {}}} {
    global root work
    if {[catch {deck::run $name $deck $root $work $edits} log]} {
        fail $log
    }
    return $log
}

cd $work

# The wrappers include each other by paths from the project's root
if {[file exists netlist]} {
    if {[file normalize netlist/vs_stage.spice] ne [file normalize $root/netlist/vs_stage.spice]} {
        fail "$work/netlist is in the way of the link to the project's netlists"
    }
} else {
    file link -symbolic netlist $root/netlist
}

# Cheap block runs first. A comparator whose tap pair lies outside the
# threshold search window can't be found by the search, so the bench ends
# there with the tap figure printed and no model figures, which fails every
# model row.
set window [regexp -inline {let window = ([0-9.eE+-]+)} [read_text $root/bench/subadc.sp]]
if {[llength $window] != 2} {
    fail "bench/subadc.sp sets no search window"
}
set window_mv [expr {1e3 * [lindex $window 1]}]

set blocks [dict create]
foreach block {track array loop noise subadc mdac} {
    set log [run_deck $block [dict get $decks $block]]
    set figures [params::read_figures $log]
    dict set blocks $block $figures
    switch $block {
        track {
            if {![dict exists $figures tap_error_mv]} {
                fail "the tracking run printed no tap_error_mv"
            }
            puts "tap_error_mv = [dict get $figures tap_error_mv]"
            if {[dict get $figures tap_error_mv] > $window_mv} {
                puts [format "no model is made: a comparator sits %.1f mV from its ideal tap difference, outside the %.0f mV threshold search window" \
                    [dict get $figures tap_error_mv] $window_mv]
                exit 0
            }
        }
        subadc {
            foreach name {threshold_error_mv thresholds_clipped} {
                if {![dict exists $figures $name]} {
                    fail "the sub-ADC run printed no $name"
                }
                puts "$name = [dict get $figures $name]"
            }
            if {[dict get $figures thresholds_clipped] != 0} {
                fail "a sub-ADC threshold lies outside its search window, so no model is made"
            }
        }
        mdac {
            if {![dict exists $figures full_swing_error_mv]} {
                fail "the MDAC run printed no full_swing_error_mv"
            }
            puts "full_swing_error_mv = [dict get $figures full_swing_error_mv]"
        }
    }
}

if {[catch {params::derive $blocks} parameters]} {
    fail "model parameters: $parameters"
}
dict for {name value} $parameters {
    puts [format "model %-14s %.6g" $name $value]
}

# Whole stage on the comparison staircase
set levels 16
run_deck stage bench/stage.sp [dict create \
    ".param levels  = 32" ".param levels  = $levels"]
file rename -force stage.txt stage_transistor.txt

set want {time vin res cm vref c0 c1 c2 c3 c4 c5 ph1e ph2 ready vdd}
if {[catch {
    set table [residue::read_table stage_transistor.txt $want]
    set time [dict get $table time]
    set vdd [residue::sample $time [dict get $table vdd] [lindex $time end]]
    set ready [lindex [residue::crossings $time [dict get $table ready] [expr {0.5 * $vdd}] rise] 0]
    if {$ready eq {}} {
        error "READY never rose"
    }
    set transistor {}
    foreach record [residue::conversions $table $vdd 1e-9] {
        if {[dict get $record sample_time] > $ready} {
            lappend transistor $record
        }
    }
    set vref [dict get [lindex $transistor 0] vref]
} message]} {
    fail "transistor staircase: $message"
}

#==============================================================================
# Model runs
#==============================================================================
# Each run compiles the model with its own parameter file. The staircase
# sees the reference that the transistor stage had at its pins.
proc run_model {name settings overrides} {
    global kit_verilog sources parameters root
    deck::write_text $name.svh [params::svh $parameters $overrides "the block runs in this folder"]
    set flags [list -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -DMODEL_PARAMS=\"$name.svh\" -o $name.vvp -s model_tb]
    dict for {parameter value} [dict merge [dict create RECORDS \"$name.txt\"] $settings] {
        lappend flags -Pmodel_tb.$parameter=$value
    }
    set files [lmap file $sources {expr {[file pathtype $file] eq "absolute" ? $file : "$root/$file"}}]
    if {[catch {exec iverilog {*}$flags {*}$files > $name.compile.log 2>@1}]} {
        fail "model run $name did not compile, see $name.compile.log"
    }
    if {[catch {exec vvp -n $name.vvp > $name.log 2>@1}] || [regexp -line {^error} [read_text $name.log]]} {
        fail "model run $name failed, see $name.log"
    }
    if {[catch {model::read_records $name.txt} records]} {
        fail "model run $name: $records"
    }
    return $records
}

set quiet [dict create NOISE_UV 0.0]
set vref_pins [dict create VREFP_V [expr {0.9 + $vref / 2}] VREFN_V [expr {0.9 - $vref / 2}]]

set staircase [run_model model_staircase [dict merge $vref_pins \
    [dict create LEVELS $levels TABLE \"model_staircase_table.txt\"]] $quiet]
if {[catch {model::agreement $transistor $staircase $levels} agreement]} {
    fail "agreement: $agreement"
}
set channel [open agreement.txt w]
puts $channel "level vin_mv transistor_code transistor_res_mv transistor_error_mv model_code model_res_mv model_error_mv"
foreach row [dict get $agreement rows] {
    lassign $row k vin code_t res_t error_t code_m res_m error_m
    puts $channel [format "%2d %9.3f %2d %9.3f %7.4f %2d %9.3f %7.4f" $k [expr {1e3 * $vin}] \
        $code_t [expr {1e3 * $res_t}] [expr {1e3 * $error_t}] $code_m [expr {1e3 * $res_m}] [expr {1e3 * $error_m}]]
}
close $channel

# Residue transfer of the model on a fine ramp
set ramp [run_model ramp [dict merge $vref_pins [dict create LEVELS 241]] $quiet]
set channel [open ramp.txt w]
puts $channel "vin_mv code res_mv"
foreach record $ramp {
    puts $channel [format "%9.3f %2d %9.3f" [expr {1e3 * [dict get $record vin]}] \
        [dict get $record code] [expr {1e3 * [dict get $record res]}]]
}
close $channel

# SNDR with an ideal back end: a coherent full-scale sine with the stage's
# noise, at 613 kHz and again near Nyquist (1.248 MHz), where the tracking
# of each side follows its pin
proc sine_sndr {name backend samples cycles} {
    set sine [run_model $name [dict create MODE \"SINE\" SAMPLES $samples CYCLES $cycles] {}]
    set channel [open $backend w]
    puts $channel "sample vin_v dout"
    set codes {}
    foreach record $sine {
        set dout [model::backend_code [dict get $record code] [dict get $record res] [dict get $record vref]]
        lappend codes $dout
        puts $channel "[dict get $record sample] [dict get $record vin] $dout"
    }
    close $channel
    if {[catch {model::sndr_db $codes $cycles} sndr]} {
        fail "SNDR of $name: $sndr"
    }
    return $sndr
}

set sndr [sine_sndr sine backend.txt 1024 251]
set sndr_nyquist [sine_sndr sine_nyquist backend_nyquist.txt 1024 511]

# Design review DR8: a full-scale sine near 1.25 MHz with every threshold
# moved by 54 mV each way
set peak 0.0
foreach shift {54.0 -54.0} {
    set offsets [dict create]
    foreach k {0 1 2 3 4 5} {
        dict set offsets OS${k}_MV $shift
    }
    set name [expr {$shift > 0 ? "dr8_up" : "dr8_down"}]
    set records [run_model $name [dict create MODE \"SINE\" SAMPLES 1024 CYCLES 511] [dict merge $quiet $offsets]]
    set peak [expr {max($peak, [model::residue_peak_pct $records])}]
}

#==============================================================================
# Figures
#==============================================================================
puts [format "agreement_mv = %.4f" [expr {1e3 * [dict get $agreement worst]}]]
puts [format "sndr_db = %.3f" $sndr]
puts [format "sndr_nyquist_db = %.3f" $sndr_nyquist]
puts [format "dr8_residue_pct = %.2f" $peak]
