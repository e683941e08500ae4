#------------------------------------------------------------------------------
# datasheet.tcl  Datasheet plots and tables from the last signoff run
#------------------------------------------------------------------------------
# Usage: tclsh doc/datasheet.tcl [RUN]
# RUN is the run folder of the stage configuration, build/signoff/valor_stage
# by default. Every product is attempted, and the script exits non-zero if
# any of them failed.
package require Tcl 8.6
package require json

set here [file dirname [file normalize [info script]]]
source [file join $here plot.tcl]
source [file join $here tables.tcl]
source [file join $here .. meas spectrum.tcl]
source [file join $here .. meas residue.tcl]

namespace eval datasheet {
    variable script doc/datasheet.tcl
    variable config_name valor_stage

    # Converter and stage constants of the plots
    variable vref_mv    600.0
    variable fs_mhz     2.5
    variable full_scale 512
    variable code_low   -512
    variable code_high  511
}

#==============================================================================
# Run record
#==============================================================================
# Project root, commit and signoff verdict of a run folder
proc datasheet::run_record {run} {
    if {![file isdirectory $run]} {
        error "run folder $run is missing; 'make test' writes it"
    }
    if {[catch {exec git -C $run rev-parse --show-toplevel} root]} {
        error "run folder $run is not inside a git work tree: $root"
    }
    set commit [exec git -C $root rev-parse --short HEAD]
    set changes [exec git -C $root status --porcelain --untracked-files=no -- . :!doc]

    set report [file join $run report.json]
    if {![file exists $report]} {
        error "$report is missing"
    }
    set channel [open $report r]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} fields]} {
        error "$report is not valid JSON: $fields"
    }
    foreach key {verdict version name inputs} {
        if {![dict exists $fields $key] || [dict get $fields $key] in {{} null}} {
            error "$report has no $key"
        }
    }

    # The report holds no commit, so the run is tied to HEAD through the
    # hashes of its inputs.
    set changed {}
    dict for {file hash} [dict get $fields inputs] {
        set path [file join $root $file]
        if {![file exists $path]} {
            lappend changed "$file (missing)"
        } elseif {[lindex [exec sha256sum $path] 0] ne $hash} {
            lappend changed $file
        }
    }
    if {[llength $changed] > 0} {
        error "the run in $run was made from other inputs than the present tree:\
            [join $changed {, }]"
    }
    return [dict create root $root commit $commit changed [expr {$changes ne {}}] \
        verdict [dict get $fields verdict] version [dict get $fields version] \
        name [dict get $fields name]]
}

# A path of the run as seen from the project's root
proc datasheet::relative {record path} {
    if {[dict exists $record root]} {
        set root [file normalize [dict get $record root]]
        set path [file normalize $path]
        if {[string first $root/ $path] == 0} {
            return [string range $path [string length $root/] end]
        }
    }
    return $path
}

proc datasheet::run_words {record} {
    set text "commit [dict get $record commit]"
    if {[dict get $record changed]} {
        append text " with local changes"
    }
    return $text
}

#==============================================================================
# Netlist of each bench
#==============================================================================
# The stage configuration is of kind models, so values.csv calls every
# figure schematic. The run folders show which blocks were taken from
# Magic's extraction, and that is what the table reports. A bench with a deck
# but no cells.spice in its run folders gets an empty label, which the table
# refuses. A label can also be given for one figure, as BENCH.FIGURE.
proc datasheet::netlist_labels {run benches} {
    set labels [dict create]
    set extracted {}
    foreach bench $benches {
        set name [dict get $bench name]
        if {![dict exists $bench deck] && [dict exists $bench no_corners]} {
            if {[dict exists $bench cell]} {
                dict set labels $name "[dict get $bench cell] logic"
            }
            continue
        }
        set files [lsort [glob -nocomplain -directory [file join $run spec $name] */cells.spice]]
        if {[llength $files] == 0} {
            dict set labels $name {}
            continue
        }
        set sets {}
        foreach file $files {
            set channel [open $file r]
            set text [read $channel]
            close $channel
            set cells [lsort [regexp -all -inline -line {^\* \S+(?=, extracted by Magic)} $text]]
            set cells [lmap cell $cells {string range $cell 2 end}]
            if {$cells ni $sets} {
                lappend sets $cells
            }
        }
        if {[llength $sets] > 1} {
            error "bench $name: its runs differ in the blocks taken from extraction"
        }
        set cells [lindex $sets 0]

        # The assembled core holds the three core blocks and the routes
        # between them; a bench of one block takes that block alone.
        set label [expr {"vs_mdac" in $cells ? "drawn blocks extracted" : "core blocks extracted"}]
        if {$name eq "model"} {
            # The model bench prints model figures and the figures of its
            # transistor block runs
            if {"vs_mdac" ni $cells} {
                error "bench model: its transistor runs show no assembled core"
            }
            dict set labels $name model
            dict set labels model.agreement_mv "model and drawn blocks extracted"
            dict set labels model.threshold_error_mv "drawn blocks extracted"
            dict set labels model.full_swing_error_mv "drawn blocks extracted"
        } elseif {$name eq "offset"} {
            # The offset bench puts the comparator's schematic in its deck
            # itself, so its run folders do not show it
            if {"vs_comparator" in $cells} {
                error "bench offset: its runs took the comparator from extraction"
            }
            dict set labels $name "comparator schematic"
        } elseif {[llength $cells] > 0} {
            dict set labels $name $label
        }
        foreach cell $cells {
            if {$cell ni $extracted} {
                lappend extracted $cell
            }
        }
    }
    return [list $labels [lsort $extracted]]
}

#==============================================================================
# Tables
#==============================================================================
proc datasheet::tables_file {run record path} {
    variable script
    variable config_name
    set root [dict get $record root]
    set config [file join $root signoff $config_name.toml]
    set specs [tables::read_specs $config]
    set benches [tables::read_config $config bench]
    set values [tables::read_values [file join $run spec values.csv]]
    set pending [tables::read_pending [file join $root signoff pending]]
    lassign [netlist_labels $run $benches] labels extracted
    set once {}
    foreach bench $benches {
        if {[dict exists $bench no_corners]} {
            lappend once [dict get $bench name]
        }
    }
    set rows [tables::rows $specs $values $labels $pending $config_name $once]

    set locked {}
    set own {}
    foreach row $rows {
        if {[file tail [dict get $row source]] eq "$config_name.toml"} {
            lappend own $row
        } else {
            lappend locked $row
        }
    }

    # Netlist labels in use
    set used {}
    foreach row $rows {
        if {[dict get $row measured]} {
            foreach label [split [dict get $row netlist] \;] {
                set label [string trim $label]
                if {$label ni $used} {
                    lappend used $label
                }
            }
        }
    }
    set meanings {}
    foreach label $used {
        switch -glob -- $label {
            "drawn blocks extracted" {
                set blocks [lmap cell $extracted {expr {$cell in {vs_mdac_array vs_ota vs_cmfb} ? [continue] : $cell}}]
                lappend meanings "\"Drawn blocks extracted\" means that every drawn block of the\
                    bench was simulated from its layout as extracted by Magic: vs_mdac, the MDAC\
                    core drawn as one cell from vs_mdac_array, vs_ota and vs_cmfb with the routes\
                    between them, and of [words [lsearch -all -inline -not $blocks vs_mdac]] those\
                    that the bench holds. The logic blocks were simulated from their gate\
                    netlists."
            }
            "core blocks extracted" {
                set blocks [lmap cell $extracted {expr {$cell eq "vs_mdac" ? [continue] : $cell}}]
                set verb [expr {[llength $blocks] > 1 ? "were" : "was"}]
                lappend meanings "\"Core blocks extracted\" means that [words $blocks] $verb\
                    simulated from their own layouts as extracted by Magic, where the bench holds\
                    them, without the routes of the assembled core, and the other blocks from\
                    their schematics."
            }
            "comparator schematic" {
                lappend meanings "\"Comparator schematic\" means that the comparator was\
                    simulated from its schematic, as the specification states the offset row, and\
                    the ladder from its extracted layout."
            }
            schematic {
                lappend meanings "\"Schematic\" means that the bench holds no drawn block."
            }
            model {
                lappend meanings "\"Model\" means the real-number model."
            }
            "model and drawn blocks extracted" {
                lappend meanings "\"Model and drawn blocks extracted\" means the real-number\
                    model compared with the whole stage on transistors, drawn blocks extracted."
            }
            "* logic" {
                lappend meanings "\"$label\" means the logic simulation or the digital flow of\
                    [lindex $label 0]."
            }
            default {
                lappend meanings "\"$label\" is the netlist as the signoff run names it."
            }
        }
    }

    set lines [list ".." \
        "   [string repeat - 76]" \
        "   [file tail $path]  Electrical characteristics from the last signoff run" \
        "   [string repeat - 76]" \
        "   Generated by $script (make datasheet) from [file join build signoff $config_name]" \
        "   and signoff/$config_name.toml. Do not edit by hand." \
        ""]
    lappend lines {*}[wrap "The figures below are from the signoff run of signoff/$config_name.toml on\
        [run_words $record] (signoff [dict get $record version], verdict SIGNOFF\
        [dict get $record verdict]). Minimum and maximum are taken over the corners and\
        variants at which a row is run, and the typical figure is the one at tt. A row\
        marked \"one run\" comes from a bench that runs once, without the analog\
        corners. The netlist column gives the netlist that each figure was simulated on.\
        [join $meanings { }]"] ""
    lappend lines {*}[wrap "The rows of the specification are given in the table below."] ""
    lappend lines [tables::list_table $locked] ""
    if {[llength $own] > 0} {
        lappend lines {*}[wrap "The project adds the rows below, which hold margins inside the\
            specification's rows."] ""
        lappend lines [tables::list_table $own] ""
    }
    foreach row $rows {
        if {[dict get $row measured]} {
            continue
        }
        if {[dict get $row reason] ne {}} {
            lappend lines {*}[wrap "The row \"[dict get $row about]\" has no figure in this\
                run and stands in the pending list, because [dict get $row reason]."] ""
        } else {
            lappend lines {*}[wrap "The stretch row \"[dict get $row about]\" has no figure\
                in this run."] ""
        }
    }
    write_text $path [join $lines \n]
    return $path
}

proc datasheet::words {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

proc datasheet::wrap {text {width 78}} {
    set lines {}
    set line {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne {} && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq {}} {
            set line $word
        } else {
            append line " $word"
        }
    }
    if {$line ne {}} {
        lappend lines $line
    }
    return $lines
}

proc datasheet::write_text {path text} {
    set partial $path.partial
    set channel [open $partial w]
    fconfigure $channel -encoding utf-8
    puts $channel [string trimright $text]
    close $channel
    file rename -force $partial $path
}

#==============================================================================
# Residue transfer of the model bench
#==============================================================================
proc datasheet::residue_plot {run record path} {
    variable vref_mv
    variable script
    set folder [file join $run spec model tt]
    set agreement [spectrum::read_columns [file join $folder agreement.txt] \
        {level vin_mv transistor_code transistor_res_mv transistor_error_mv \
         model_code model_res_mv model_error_mv} 2]
    set ramp [spectrum::read_columns [file join $folder ramp.txt] {vin_mv code res_mv} 10]

    set figure [plot::figure 640 500 "Residue transfer at tt, transistors and model"]
    set vin [concat [dict get $ramp vin_mv] [dict get $agreement vin_mv]]
    set largest [expr {1.25 * $vref_mv}]
    foreach value [concat [dict get $ramp res_mv] [dict get $agreement transistor_res_mv] \
            [dict get $agreement model_res_mv]] {
        set largest [expr {max($largest, 1.05 * abs($value))}]
    }
    set top [plot::panel $figure {85 35 620 290} [plot::range $vin] \
        [list -$largest $largest] {} "Residue (mV)"]

    # One line a code, so that the steps are not drawn as slopes
    set xs {}
    set ys {}
    set previous {}
    set first 1
    foreach x [dict get $ramp vin_mv] code [dict get $ramp code] y [dict get $ramp res_mv] {
        if {$previous ne {} && $code != $previous} {
            plot::line $top $xs $ys -colour #1f5fbf -label [expr {$first ? "model, ramp" : {}}]
            set first 0
            set xs {}
            set ys {}
        }
        lappend xs $x
        lappend ys $y
        set previous $code
    }
    plot::line $top $xs $ys -colour #1f5fbf -label [expr {$first ? "model, ramp" : {}}]
    set levels [llength [dict get $agreement vin_mv]]
    plot::markers $top [dict get $agreement vin_mv] [dict get $agreement model_res_mv] \
        -colour #1f5fbf -shape square -size 4.5 -label "model, $levels levels"
    plot::markers $top [dict get $agreement vin_mv] [dict get $agreement transistor_res_mv] \
        -colour #c03020 -label "transistors, $levels levels"
    plot::hline $top $vref_mv -label "\u00b1VREF"
    plot::hline $top -$vref_mv
    plot::legend $top nw

    # Same symbols as above
    set errors [concat [dict get $agreement transistor_error_mv] [dict get $agreement model_error_mv] 0]
    set bottom [plot::panel $figure {85 335 620 440} [plot::range $vin] [plot::range $errors 3] \
        "Differential input (mV)" "Error at input (mV)"]
    plot::hline $bottom 0 -colour gray60 -dash {}
    plot::line $bottom [dict get $agreement vin_mv] [dict get $agreement model_error_mv] \
        -colour #1f5fbf -width 1
    plot::markers $bottom [dict get $agreement vin_mv] [dict get $agreement model_error_mv] \
        -colour #1f5fbf -shape square -size 3.5
    plot::line $bottom [dict get $agreement vin_mv] [dict get $agreement transistor_error_mv] \
        -colour #c03020 -width 1
    plot::markers $bottom [dict get $agreement vin_mv] [dict get $agreement transistor_error_mv] \
        -colour #c03020

    plot::note $figure "Model bench at tt, signoff run of [run_words $record]. Generated by $script."
    plot::save $figure $path "Generated by $script from [relative $record [file join $folder agreement.txt]] and ramp.txt"
}

#==============================================================================
# Output spectrum of the model bench
#==============================================================================
proc datasheet::bench_sndr {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line {^\s*sndr_db\s*=\s*(\S+)\s*$} $text]
    if {[llength $found] == 0} {
        error "$path prints no sndr_db"
    }
    if {[llength $found] > 2} {
        error "$path prints sndr_db [expr {[llength $found] / 2}] times"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "$path: sndr_db '$value' is not a number"
    }
    return $value
}

proc datasheet::spectrum_plot {run record path} {
    variable fs_mhz
    variable full_scale
    variable code_low
    variable code_high
    variable script
    set folder [file join $run spec model tt]
    set sndr [bench_sndr [file join $folder command.log]]
    set codes [spectrum::read_codes [file join $folder backend.txt] dout $code_low $code_high]
    set result [spectrum::analyse $codes $full_scale]
    puts [format "datasheet: spectrum SNDR %.2f dB from the DFT, %s dB printed by the model bench" \
        [dict get $result sndr_db] $sndr]

    set count [llength $codes]
    set frequencies {}
    set levels {}
    set k 0
    foreach level [dict get $result dbfs] {
        lappend frequencies [expr {$fs_mhz * $k / $count}]
        lappend levels $level
        incr k
    }
    # Bins below the floor are drawn on it
    set floor -140.0
    set figure [plot::figure 640 400 [format "Model output spectrum at tt, SNDR %.1f dB" $sndr]]
    set panel [plot::panel $figure {85 35 620 320} [list 0.0 [expr {$fs_mhz / 2}]] \
        [list $floor 0.0] "Frequency (MHz), fs = $fs_mhz MHz" "Level (dBFS)"]
    plot::line $panel [lrange $frequencies 1 end] [lrange $levels 1 end] -colour #1f5fbf -width 1
    plot::note $figure "Model bench at tt, $count samples of the stage model and an ideal back end,\
        no window, full scale a sine of $full_scale codes."
    plot::note $figure "Signoff run of [run_words $record]. Generated by $script."
    plot::save $figure $path "Generated by $script from [relative $record [file join $folder backend.txt]]"
}

#==============================================================================
# Wake-up of the wake bench
#==============================================================================
proc datasheet::wake_events {path} {
    set table [residue::read_table $path {time res ready pd vdd}]
    set time [dict get $table time]
    set vdd [residue::sample $time [dict get $table vdd] [lindex $time end]]
    set half [expr {0.5 * $vdd}]
    set releases [residue::crossings $time [dict get $table pd] $half fall]
    if {[llength $releases] != 1} {
        error "$path: [llength $releases] PD releases, one expected"
    }
    set release [lindex $releases 0]
    set ready {}
    foreach t [residue::crossings $time [dict get $table ready] $half rise] {
        if {$t > $release} {
            set ready $t
            break
        }
    }
    if {$ready eq {}} {
        error "$path: READY never rises after the PD release"
    }
    return [dict create table $table release $release ready $ready]
}

proc datasheet::wake_plot {run record path} {
    variable script
    variable config_name
    set benches [tables::read_config [file join [dict get $record root] signoff $config_name.toml] bench]
    set labels [lindex [netlist_labels $run $benches] 0]
    if {![dict exists $labels wake]} {
        error "no netlist is known for the wake bench: no cells.spice in its run folders"
    }
    set netlist [dict get $labels wake]

    set file [file join $run spec wake tt wake.txt]
    set events [wake_events $file]
    set table [dict get $events table]
    set time [lmap t [dict get $table time] {expr {1e6 * $t}}]
    set release [expr {1e6 * [dict get $events release]}]
    set ready [expr {1e6 * [dict get $events ready]}]

    set figure [plot::figure 640 440 "Wake-up at tt"]
    set xrange [list [lindex $time 0] [lindex $time end]]
    set vdd [lindex [dict get $table vdd] end]
    set logic [plot::panel $figure {85 35 620 160} $xrange \
        [list [expr {-0.25 * $vdd}] [expr {1.45 * $vdd}]] {} "Level (V)"]
    plot::line $logic $time [dict get $table pd] -colour #7a4fa0 -label PD
    plot::line $logic $time [dict get $table ready] -colour #2a8a3a -label READY
    plot::vline $logic $release -text [format "PD released, %.2f \u00b5s" $release] -anchor end
    plot::vline $logic $ready -text [format "READY, %.2f \u00b5s after release" [expr {$ready - $release}]]
    plot::legend $logic w

    set residue [lmap value [dict get $table res] {expr {1e3 * $value}}]
    set analog [plot::panel $figure {85 195 620 380} $xrange [plot::range $residue 4] \
        "Time (\u00b5s)" "Residue (mV)"]
    plot::line $analog $time $residue -colour #1f5fbf -width 1
    plot::vline $analog $release
    plot::vline $analog $ready

    plot::note $figure "Wake bench at tt, $netlist, signoff run of [run_words $record].\
        Generated by $script."
    plot::save $figure $path "Generated by $script from [relative $record $file]"
}

#==============================================================================
# Main
#==============================================================================
proc datasheet::main {argv} {
    variable config_name
    set here [file dirname [file normalize [info script]]]
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh doc/datasheet.tcl \[RUN\]"
        exit 2
    }
    set run [file normalize [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/$config_name"}]]

    if {[catch {run_record $run} record]} {
        puts stderr "datasheet: $record"
        exit 1
    }

    set jobs [list \
        tables   [list tables_file $run $record [file join $here datasheet_tables.rst]] \
        residue  [list residue_plot $run $record [file join $here residue_transfer.png]] \
        spectrum [list spectrum_plot $run $record [file join $here model_spectrum.png]] \
        wake     [list wake_plot $run $record [file join $here wake_up.png]]]
    set failed 0
    foreach {name job} $jobs {
        if {[catch {{*}$job} result]} {
            puts stderr "datasheet: $name failed: $result"
            incr failed
        } else {
            puts "datasheet: wrote [file tail $result]"
        }
    }
    if {$failed} {
        puts stderr "datasheet: $failed of [expr {[llength $jobs] / 2}] products failed"
        exit 1
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    datasheet::main $argv
}
