#------------------------------------------------------------------------------
# datasheet.test  Characteristics tables and plots on hand-made records
#------------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root doc datasheet.tcl]
source [file join $root tests cases model_records.tcl]

set cases [file join $root tests cases]
set work [makeDirectory datasheet]
set record [dict create commit 0000000 changed 0]

proc case {name} {
    return [file join $::cases $name]
}

proc specs {} {
    return [tables::read_specs [case datasheet_config.toml] $::root]
}

proc rows_of {{values datasheet_values.csv} {netlists {}}} {
    set pending [tables::read_pending [case datasheet_pending.txt]]
    return [tables::rows [specs] [tables::read_values [case $values]] $netlists \
        $pending datasheet_config]
}

proc row_named {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name"
}

proc pick {row args} {
    lmap key $args {dict get $row $key}
}

#==============================================================================
# Least, typical and greatest
#==============================================================================
test summary-order {unequal figures, tt in the middle} -body {
    pick [tables::summary {{ss_cold 0.145} {tt 0.241} {ff_hot 0.370}}] min typ max
} -result {0.145 0.241 0.370}

test summary-reversed {the same figures in the reverse order} -body {
    pick [tables::summary {{ff_hot 0.370} {tt 0.241} {ss_cold 0.145}}] min typ max
} -result {0.145 0.241 0.370}

test summary-negative {a negative figure is the least, not the largest magnitude} -body {
    pick [tables::summary {{tt -0.0867} {ss_cold 1.2627} {ff_hot -0.4942}}] min typ max
} -result {-0.4942 -0.0867 1.2627}

test summary-no-typical {a row run at ff_hot alone has no typical figure} -body {
    pick [tables::summary {{ff_hot 0.705}}] min typ max
} -result {0.705 {} 0.705}

test summary-variant {the corner is the first word of where} -body {
    pick [tables::summary {{{ss_cold temp=85 vdd=1.71} 72.3} {{tt temp=85 vdd=1.71} 72.7}}] \
        typ corners variants
} -result {72.7 {tt ss_cold} {{temp=85 vdd=1.71}}}

test summary-empty {no figures fail} -body {
    tables::summary {}
} -returnCodes error -match glob -result {no figures*}

#==============================================================================
# Table rows from files
#==============================================================================
test config-multiline-array {an array that runs over lines is read whole} -body {
    set bench [lindex [tables::read_config [case datasheet_config_multiline.toml] bench $::root] 0]
    list [dict get $bench cell] [dict get $bench minutes]
} -result {{vs_mdac_array vs_ota vs_cmfb} 40}

test config-unclosed-array {an array that never closes fails} -body {
    tables::read_config [case datasheet_config_unclosed.toml] bench $::root
} -returnCodes error -match glob -result {*unclosed array*}

test rows-from-files {residue error row from values.csv and the included limits} -body {
    pick [row_named [rows_of] residue_error] min typ max limit unit conditions netlist
} -result [list 0.145 0.241 0.370 "\u2264 0.6" mV {tt, ss_cold, ff_hot} schematic]

test rows-order {included rows come first, then the project's own} -body {
    lmap row [rows_of] {dict get $row name}
} -result {residue_error noise comparator_offset model_agreement sndr comparator_threshold gain_hot}

test rows-two-sided {a two-sided limit of equal magnitude prints as plus or minus} -body {
    pick [row_named [rows_of] comparator_threshold] min typ max limit
} -result [list \u22120.494 \u22120.0867 1.26 \u00b110]

test rows-variant {the supply and temperature of a crossing are named} -body {
    pick [row_named [rows_of] gain_hot] conditions typ
} -result [list "tt, ss_cold, 85 \u00b0C, 1.71 V" 72.7]

test rows-sample-run {a mismatch run keeps its wording} -body {
    pick [row_named [rows_of] comparator_offset] conditions typ
} -result {{tt, sigma of 40 samples} 6.33}

test summary-samples {the figures of a mismatch run give their mean as typical} -body {
    set summary [tables::summary {{{tt sample 1} 0.1} {{tt sample 2} 0.4} {{tt sample 3} 0.1}}]
    list [dict get $summary min] [format %.6f [dict get $summary typ]] [dict get $summary max] \
         [tables::conditions $summary]
} -result {0.1 0.200000 0.4 {tt, 3 mismatch samples, typical is their mean}}

test summary-samples-mixed {samples and a plain run in one row fail} -body {
    tables::summary {{{tt sample 1} 0.1} {tt 0.4}}
} -returnCodes error -result {figures of one row from a mismatch run and from plain runs}

test rows-units {units are printed with their symbols} -body {
    pick [row_named [rows_of] noise] unit limit
} -result [list \u00b5V "\u2264 150"]

test rows-netlist {a bench label replaces the label of values.csv} -body {
    dict get [row_named [rows_of datasheet_values.csv {stage {core extracted}}] residue_error] netlist
} -result {core extracted}

test rows-netlist-figure {a figure's own label comes before its bench's} -body {
    dict get [row_named [rows_of datasheet_values.csv {stage {core extracted} stage.residue_error_mv model}] \
        residue_error] netlist
} -result model

test rows-once {a bench that runs once has no corners in its conditions} -body {
    set rows [tables::rows [specs] [tables::read_values [case datasheet_values.csv]] {} \
        [tables::read_pending [case datasheet_pending.txt]] datasheet_config {stage}]
    pick [row_named $rows residue_error] conditions typ
} -result {{one run} 0.241}

test rows-netlist-unknown {a bench whose netlist is unknown fails} -body {
    rows_of datasheet_values.csv {stage {}}
} -returnCodes error -result {row residue_error: the run folders of bench stage do not show its netlist}

test rows-pending {a pending row with no figure carries its reason} -body {
    pick [row_named [rows_of] model_agreement] measured reason
} -result {0 {the real-number model and its bench are not built yet}}

test rows-stretch {a stretch row with no figure is marked, not dropped} -body {
    pick [row_named [rows_of] sndr] measured stretch
} -result {0 1}

test rows-missing-figure {a row with no figure that is not pending fails} -body {
    tables::rows [specs] [tables::read_values [case datasheet_values.csv]] {} {} datasheet_config
} -returnCodes error -result {row model_agreement has no figure in the run and is not pending}

test rows-unit-mismatch {a figure in another unit than its row fails} -body {
    set values [tables::read_values [case datasheet_values.csv]]
    lset values 0 [dict replace [lindex $values 0] unit uV]
    tables::rows [specs] $values {} [tables::read_pending [case datasheet_pending.txt]] datasheet_config
} -returnCodes error -result {row residue_error: figure in uV, the row is in mV}

test rows-unknown {a figure of a row that the configuration lacks fails} -body {
    set values [tables::read_values [case datasheet_values.csv]]
    lappend values [dict create row pedestal where tt value 0.16 unit mV netlist schematic]
    tables::rows [specs] $values {} [tables::read_pending [case datasheet_pending.txt]] datasheet_config
} -returnCodes error -match glob -result {figures of row pedestal*}

test list-table {the table holds a header and one line a row} -body {
    set text [tables::list_table [rows_of]]
    list [regexp -all -line {^   \* - } $text] [string match "*\n   * - Parameter\n*" $text]
} -result {8 1}

test tables-file {the generated file says so, names its run and labels the netlists} -body {
    set project [file join $work project]
    set run [file join $project build signoff valor_stage]
    file mkdir [file join $project signoff] [file join $project tests cases] \
        [file join $run spec stage tt] [file join $run spec stage ss_cold]
    file copy -force [case datasheet_config.toml] [file join $project signoff valor_stage.toml]
    file copy -force [case datasheet_limits.toml] [file join $project tests cases]
    file copy -force [case datasheet_values.csv] [file join $run spec values.csv]
    foreach corner {tt ss_cold} {
        set channel [open [file join $run spec stage $corner cells.spice] w]
        puts $channel "* vs_ota, extracted by Magic\n.subckt vs_ota A B\n.ends"
        close $channel
    }
    set channel [open [file join $project signoff pending] w]
    puts $channel "valor_stage:spec:model_agreement   the model bench is not built yet"
    close $channel

    set path [file join $work tables.rst]
    datasheet::tables_file $run [dict create root $project commit 0000000 changed 1 \
        verdict OPEN version 1.0 name valor_stage] $path
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    regsub -all {\s+} $text { } flat
    list [regexp {Generated by doc/datasheet.tcl} [lindex [split $text \n] 4]] \
        [string match "*commit 0000000 with local*" $flat] \
        [string match "*\"Core blocks extracted\" means that vs_ota was*" $flat] \
        [regexp -all -line {^     - core blocks extracted$} $text] \
        [string match "*because the model bench is not built yet.*" $flat]
} -result {1 1 1 1 1}

test netlist-labels-assembled {a bench that holds the assembled core is labelled apart from a bench of one block} -body {
    set run [file join $work labels]
    foreach {bench cells} {stage {vs_mdac vs_comparator vs_bias} loop {vs_mdac_array vs_ota} offset {vs_ladder}} {
        file mkdir [file join $run spec $bench tt]
        set channel [open [file join $run spec $bench tt cells.spice] w]
        foreach cell $cells {
            set how [expr {$cell eq "vs_bias" ? "schematic" : "extracted by Magic"}]
            puts $channel "* $cell, $how\n.subckt $cell A B\n.ends"
        }
        close $channel
    }
    set benches [list [dict create name stage deck s.sp] [dict create name loop deck l.sp] \
        [dict create name offset command o.tcl cell {vs_ladder vs_clocks}] \
        [dict create name sequencer command q.tcl cell vs_seq no_corners none]]
    lassign [datasheet::netlist_labels $run $benches] labels extracted
    list [dict get $labels stage] [dict get $labels loop] [dict get $labels offset] \
         [dict get $labels sequencer] $extracted
} -result {{drawn blocks extracted} {core blocks extracted} {comparator schematic} {vs_seq logic} {vs_comparator vs_ladder vs_mdac vs_mdac_array vs_ota}}

test netlist-labels-offset-extracted {an offset run that took the comparator from extraction fails} -body {
    set run [file join $work labels_offset]
    file mkdir [file join $run spec offset tt]
    set channel [open [file join $run spec offset tt cells.spice] w]
    puts $channel "* vs_comparator, extracted by Magic\n.subckt vs_comparator A B\n.ends"
    close $channel
    datasheet::netlist_labels $run [list [dict create name offset command o.tcl cell vs_clocks]]
} -returnCodes error -result {bench offset: its runs took the comparator from extraction}

proc git_project {name} {
    set project [file join $::work $name]
    set run [file join $project build signoff valor_stage]
    file mkdir [file join $project bench] $run
    set channel [open [file join $project bench stage.sp] w]
    puts $channel "* stage bench"
    close $channel
    exec git -C $project init -q
    exec git -C $project add bench/stage.sp
    exec git -C $project -c user.name=tests -c user.email=tests@localhost commit -q -m deck
    set hash [lindex [exec sha256sum [file join $project bench stage.sp]] 0]
    set channel [open [file join $run report.json] w]
    puts $channel "{\"version\": \"1.0\", \"name\": \"valor_stage\", \"verdict\": \"OPEN\",\
        \"inputs\": {\"bench/stage.sp\": \"$hash\"}}"
    close $channel
    return $project
}

test run-record {the commit and verdict of a run that matches the tree} -body {
    set project [git_project matching]
    set record [datasheet::run_record [file join $project build signoff valor_stage]]
    list [expr {[dict get $record commit] eq [exec git -C $project rev-parse --short HEAD]}] \
        [dict get $record verdict] [dict get $record changed]
} -result {1 OPEN 0}

test run-record-changed-input {a run made from another deck than the tree fails} -body {
    set project [git_project changed]
    set channel [open [file join $project bench stage.sp] a]
    puts $channel "* edited"
    close $channel
    datasheet::run_record [file join $project build signoff valor_stage]
} -returnCodes error -match glob -result {*made from other inputs than the present tree: bench/stage.sp}

test run-record-no-report {a run without report.json fails} -body {
    set project [git_project no_report]
    file delete [file join $project build signoff valor_stage report.json]
    datasheet::run_record [file join $project build signoff valor_stage]
} -returnCodes error -match glob -result {*report.json is missing}

test run-record-no-run {a missing run folder fails} -body {
    datasheet::run_record [file join $work nowhere]
} -returnCodes error -match glob -result {run folder * is missing*}

#==============================================================================
# Bad inputs
#==============================================================================
test values-missing-file {a missing values.csv fails} -body {
    tables::read_values [case no_such_values.csv]
} -returnCodes error -match glob -result {figure table * is missing}

test values-no-netlist {a values.csv without its netlist column fails} -body {
    tables::read_values [case datasheet_values_no_netlist.csv]
} -returnCodes error -match glob -result {* has no column netlist *}

test values-garbled {a value that is not a number fails} -body {
    tables::read_values [case datasheet_values_garbled.csv]
} -returnCodes error -match glob -result {*line 3: value '0.14x638' of residue_error is not a number}

test values-short-row {a row with a field missing fails} -body {
    tables::read_values [case datasheet_values_short_row.csv]
} -returnCodes error -match glob -result {*line 3: 4 fields for 5 columns}

test values-empty {a values.csv with a header alone fails} -body {
    tables::read_values [case datasheet_values_header_only.csv]
} -returnCodes error -match glob -result {* holds no figures}

test config-unparsed {a spec line that can't be read fails} -body {
    tables::read_specs [case datasheet_config_unparsed.toml] $root
} -returnCodes error -match glob -result {*line 5: unparsed value '0.6 mV'}

test config-missing-include {a missing included file fails} -body {
    tables::read_specs [case datasheet_config.toml] [file join $root nowhere]
} -returnCodes error -match glob -result {configuration * is missing}

test config-benches {bench tables are read past a multi-line array} -body {
    lmap bench [tables::read_config [case datasheet_config.toml] bench $root] {dict get $bench name}
} -result {stage sequencer}

#==============================================================================
# Plots
#==============================================================================
proc model_folder {name} {
    set folder [file join $::work $name spec model tt]
    file mkdir $folder
    write_agreement [file join $folder agreement.txt]
    write_ramp [file join $folder ramp.txt]
    write_backend [file join $folder backend.txt] [sine_codes]
    write_command_log [file join $folder command.log] 61.9
    return [file join $::work $name]
}

test residue-plot {a residue plot is written from good records} -body {
    set run [model_folder good]
    set path [file join $work residue.png]
    datasheet::residue_plot $run $record $path
    expr {[file size $path] > 5000}
} -result 1

test residue-plot-missing-column {an agreement record without a column fails and writes nothing} -body {
    set run [model_folder bad_agreement]
    file copy -force [case agreement_missing_column.txt] [file join $run spec model tt agreement.txt]
    set path [file join $work residue_bad.png]
    list [catch {datasheet::residue_plot $run $record $path} message] \
        [string match {*has no column model_error_mv*} $message] [file exists $path]
} -result {1 1 0}

test residue-plot-missing-ramp {a missing ramp fails} -body {
    set run [model_folder no_ramp]
    file delete [file join $run spec model tt ramp.txt]
    datasheet::residue_plot $run $record [file join $work residue_no_ramp.png]
} -returnCodes error -match glob -result {*ramp.txt is missing}

test spectrum-plot {a spectrum plot is written with the bench's SNDR} -body {
    set run [model_folder spectrum]
    set path [file join $work spectrum.png]
    datasheet::spectrum_plot $run $record $path
    expr {[file size $path] > 5000}
} -result 1

test spectrum-plot-no-sndr {a command.log without sndr_db fails} -body {
    set run [model_folder no_sndr]
    write_command_log [file join $run spec model tt command.log] {}
    datasheet::spectrum_plot $run $record [file join $work spectrum_no_sndr.png]
} -returnCodes error -match glob -result {*command.log prints no sndr_db}

test wake-events {PD release and READY of the trimmed wake record at tt} -body {
    set events [datasheet::wake_events [case wake_tt_trimmed.txt]]
    set release [dict get $events release]
    set ready [expr {[dict get $events ready] - $release}]
    list [expr {abs($release - 3.2043e-6) < 5e-9}] [expr {abs($ready - 3.1985e-6) < 5e-9}]
} -result {1 1}

test wake-missing-column {a wake record without READY fails} -body {
    set path [file join $work wake_no_ready.txt]
    set channel [open [case wake_tt_trimmed.txt] r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {ready other} $text]
    close $channel
    datasheet::wake_events $path
} -returnCodes error -match glob -result {*has no column ready}

test plot-garbled-point {a point that is not a number fails} -body {
    set figure [plot::figure 200 100 test]
    set panel [plot::panel $figure {40 20 190 70} {0 1} {0 1} x y]
    plot::line $panel {0 0.5 1} {0 nan 1}
} -returnCodes error -result {plot: 'nan' is not a finite number}

cleanupTests
