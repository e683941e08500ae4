#------------------------------------------------------------------------------
# tables.tcl  Electrical characteristics tables from a signoff run
#------------------------------------------------------------------------------
package require Tcl 8.6
package require csv

namespace eval tables {
    namespace export *
}

proc tables::read_text {path what} {
    if {![file exists $path]} {
        error "$what $path is missing"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

#==============================================================================
# Configuration rows
#==============================================================================
# Reads the tables named kind ([[spec]], [[bench]]) of a signoff
# configuration and of the files it includes, included tables first. Each is
# a dict of its keys, with source set to the file it came from. Included
# paths are taken from root, by default the folder above the one that holds
# the configuration. Other tables are passed over, but a line of a wanted
# table that can't be read is an error.
proc tables::read_config {path kind {root {}}} {
    if {$root eq {}} {
        set root [file dirname [file dirname [file normalize $path]]]
    }
    set text [read_text $path "configuration"]
    set own {}
    set included {}
    set section {}
    set table {}
    set number 0
    set partial {}
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }

        # An array may run over several lines
        if {$partial ne {}} {
            set line "$partial $line"
            set partial {}
        }
        if {[regexp {^[A-Za-z_][A-Za-z0-9_]*\s*=\s*\[} $line] && [open_brackets $line] > 0} {
            set partial $line
            continue
        }
        if {[regexp {^\[\[?\s*([^\]]*?)\s*\]\]?\s*(#.*)?$} $line -> name]} {
            if {$table ne {}} {
                lappend own $table
                set table {}
            }
            set section $name
            if {$section eq $kind} {
                set table [dict create source $path]
            }
            continue
        }
        if {$section eq {} && [regexp {^include\s*=\s*(.*)$} $line -> value]} {
            set files [toml_value $value "$path, line $number"]
            if {[string index [string trim $value] 0] ne "\["} {
                set files [list $files]
            }
            foreach file $files {
                lappend included {*}[read_config [file join $root $file] $kind $root]
            }
            continue
        }
        if {$section ne $kind} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            error "$path, line $number: unparsed line in a $kind table: $line"
        }
        dict set table $key [toml_value $value "$path, line $number"]
    }
    if {$partial ne {}} {
        error "$path: unclosed array at the end of the file"
    }
    if {$table ne {}} {
        lappend own $table
    }
    return [concat $included $own]
}

# Square brackets opened and not closed in a line, outside strings
proc tables::open_brackets {line} {
    set depth 0
    set quoted 0
    foreach char [split $line {}] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $char eq "\["} {
            incr depth
        } elseif {!$quoted && $char eq "\]"} {
            incr depth -1
        }
    }
    return $depth
}

proc tables::read_specs {path {root {}}} {
    set specs [read_config $path spec $root]
    foreach row $specs {
        set source [dict get $row source]
        foreach key {name figure unit about} {
            if {![dict exists $row $key]} {
                error "$source: a spec row has no $key ([dict get [dict merge {name ?} $row] name])"
            }
        }
        if {![dict exists $row min] && ![dict exists $row max]} {
            error "$source: spec row [dict get $row name] has neither min nor max"
        }
    }
    return $specs
}

# One TOML value: a string, a number, a boolean, an array of those on one
# line, or an inline table.
proc tables::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> body]} {
        return [subst -nocommands -novariables $body]
    }
    if {[regexp {^\[(.*)\]\s*(#.*)?$} $text -> body]} {
        set items {}
        foreach item [split_items $body $where] {
            lappend items [toml_value $item $where]
        }
        return $items
    }
    if {[regexp {^\{(.*)\}\s*(#.*)?$} $text -> body]} {
        set table [dict create]
        foreach item [split_items $body $where] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $item -> key value]} {
                error "$where: unparsed inline table entry '$item'"
            }
            dict set table $key [toml_value $value $where]
        }
        return $table
    }
    regsub {\s*#.*$} $text {} bare
    if {$bare in {true false}} {
        return [expr {$bare eq "true"}]
    }
    if {[string is double -strict $bare]} {
        return $bare
    }
    error "$where: unparsed value '$text'"
}

# Splits the body of an array or inline table at commas outside quotes
proc tables::split_items {body where} {
    set items {}
    set current {}
    set quoted 0
    foreach char [split $body {}] {
        if {$char eq "\"" } {
            set quoted [expr {!$quoted}]
        }
        if {$char eq "," && !$quoted} {
            lappend items $current
            set current {}
        } else {
            append current $char
        }
    }
    if {$quoted} {
        error "$where: unclosed string"
    }
    if {[string trim $current] ne {}} {
        lappend items $current
    }
    return [lmap item $items {string trim $item}]
}

#==============================================================================
# Run figures
#==============================================================================
# Reads values.csv of a signoff run. Returns a list of dicts with keys row,
# where, value, unit and netlist, in the file's order.
proc tables::read_values {path} {
    set text [read_text $path "figure table"]
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne {}} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "$path is empty"
    }
    set names [lmap name [csv::split [lindex $lines 0]] {string trim $name}]
    foreach name {row where value unit netlist} {
        if {$name ni $names} {
            error "$path has no column $name (columns: [join $names ,])"
        }
    }
    if {[llength $lines] < 2} {
        error "$path holds no figures"
    }

    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields]} {
            error "$path, line $number: $fields"
        }
        if {[llength $fields] != [llength $names]} {
            error "$path, line $number: [llength $fields] fields for [llength $names] columns"
        }
        set entry [dict create]
        foreach name $names field $fields {
            dict set entry $name $field
        }
        set value [dict get $entry value]
        if {![string is double -strict $value]
                || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "$path, line $number: value '$value' of [dict get $entry row] is not a number"
        }
        foreach name {row where unit} {
            if {[string trim [dict get $entry $name]] eq {}} {
                error "$path, line $number: no $name"
            }
        }
        lappend values $entry
    }
    return $values
}

# Reads a pending list: a key and its reason a line
proc tables::read_pending {path} {
    set pending [dict create]
    set number 0
    foreach line [split [read_text $path "pending list"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path, line $number: no reason for '$line'"
        }
        dict set pending $key $reason
    }
    return $pending
}

proc tables::pending_reason {pending config row} {
    dict for {key reason} $pending {
        if {[string match $key "$config:spec:$row"]} {
            return $reason
        }
    }
    return {}
}

#==============================================================================
# Summary of a row
#==============================================================================
# Least, typical and greatest of a row's figures, each given as {where value}.
# Typical is the figure whose corner, the first word of where, is tt. The
# figures of a mismatch run, each where ending in "sample N", have their
# mean as typical. The corners are listed with tt first.
proc tables::summary {entries} {
    if {[llength $entries] == 0} {
        error "no figures to summarise"
    }
    set least {}
    set greatest {}
    set typical {}
    set corners {}
    set variants {}
    set samples 0
    set sum 0.0
    foreach entry $entries {
        lassign $entry where value
        if {$least eq {} || $value < $least} {
            set least $value
        }
        if {$greatest eq {} || $value > $greatest} {
            set greatest $value
        }
        lassign [split_where $where] corner variant
        if {[regexp {^sample \d+$} $variant]} {
            incr samples
            set sum [expr {$sum + $value}]
            set variant "mismatch samples"
        } elseif {$corner eq "tt"} {
            if {$typical ne {}} {
                error "two typical figures, $typical and $value"
            }
            set typical $value
        }
        if {$corner ni $corners} {
            lappend corners $corner
        }
        if {$variant ni $variants} {
            lappend variants $variant
        }
    }
    if {$samples > 0} {
        if {$samples != [llength $entries]} {
            error "figures of one row from a mismatch run and from plain runs"
        }
        set typical [expr {$sum / $samples}]
        set variants [list "$samples mismatch samples, typical is their mean"]
    }
    set tt [lsearch -exact $corners tt]
    if {$tt > 0} {
        set corners [linsert [lreplace $corners $tt $tt] 0 tt]
    }
    return [dict create min $least typ $typical max $greatest \
        count [llength $entries] corners $corners variants $variants]
}

# Splits where into its corner and the rest: "tt fs_mhz=4.0" gives tt and
# fs_mhz=4.0, "tt, sigma of 40 samples" gives tt and sigma of 40 samples.
proc tables::split_where {where} {
    if {![regexp {^\s*([^\s,]+)[\s,]*(.*?)\s*$} $where -> corner rest]} {
        error "no corner in '$where'"
    }
    return [list $corner $rest]
}

#==============================================================================
# Formatting
#==============================================================================
# Three significant figures, never in exponent form
proc tables::number {value} {
    if {$value == 0} {
        return 0
    }
    set digits [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    set text [format "%.${digits}f" $value]
    if {$value < 0} {
        set text \u2212[string range $text 1 end]
    }
    return $text
}

proc tables::unit {unit} {
    return [string map {uV \u00b5V uA \u00b5A us \u00b5s deg \u00b0} $unit]
}

# Limits are printed as the configuration gives them
proc tables::limit {row} {
    set has_min [dict exists $row min]
    set has_max [dict exists $row max]
    set low [string map {- \u2212} [dict get [dict merge {min {}} $row] min]]
    set high [string map {- \u2212} [dict get [dict merge {max {}} $row] max]]
    if {$has_min && $has_max} {
        if {[dict get $row min] == -[dict get $row max]} {
            return \u00b1$high
        }
        return "$low to $high"
    }
    if {$has_max} {
        return "\u2264 $high"
    }
    return "\u2265 $low"
}

proc tables::conditions {summary} {
    set text [join [dict get $summary corners] {, }]
    set variants [dict get $summary variants]
    if {[llength $variants] == 1 && [lindex $variants 0] ne {}} {
        set words {}
        set terms [split [lindex $variants 0] { }]
        if {![regexp {^\S+=\S+( \S+=\S+)*$} [lindex $variants 0]]} {
            set terms [list [lindex $variants 0]]
        }
        foreach term $terms {
            if {[regexp {^temp=(.+)$} $term -> value]} {
                lappend words "$value \u00b0C"
            } elseif {[regexp {^vdd=(.+)$} $term -> value]} {
                lappend words "$value V"
            } elseif {[regexp {^fs_mhz=(.+)$} $term -> value]} {
                lappend words "$value MS/s"
            } else {
                lappend words $term
            }
        }
        append text ", [join $words {, }]"
    } elseif {[llength $variants] > 1} {
        error "figures of one row under different variants: [join $variants {; }]"
    }
    return $text
}

#==============================================================================
# Table rows
#==============================================================================
# One dict a spec row, with its figures summarised. netlists maps a figure
# (BENCH.FIGURE) or a bench to the netlist label of its figures, where an
# empty label is an error, and a bench not in it keeps the label of
# values.csv. The benches in once run a
# single time, with no corner. A row with no figure is an error unless the pending list holds
# it, with its reason, or it is a stretch row, and it is then marked as not
# measured.
proc tables::rows {specs values netlists pending config {once {}}} {
    set by_row [dict create]
    foreach entry $values {
        dict lappend by_row [dict get $entry row] $entry
    }
    set names {}
    foreach row $specs {
        lappend names [dict get $row name]
    }
    foreach name [dict keys $by_row] {
        if {$name ni $names} {
            error "figures of row $name, which the configuration does not hold"
        }
    }

    set result {}
    foreach row $specs {
        set name [dict get $row name]
        set bench [lindex [split [dict get $row figure] .] 0]
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
        set line [dict create name $name about [dict get $row about] \
            limit [limit $row] unit [unit [dict get $row unit]] \
            stretch $stretch source [dict get $row source]]

        if {![dict exists $by_row $name]} {
            set reason [pending_reason $pending $config $name]
            if {$reason eq {} && !$stretch} {
                error "row $name has no figure in the run and is not pending"
            }
            lappend result [dict merge $line [dict create measured 0 reason $reason]]
            continue
        }

        set entries {}
        set labels {}
        foreach entry [dict get $by_row $name] {
            if {[dict get $entry unit] ne [dict get $row unit]} {
                error "row $name: figure in [dict get $entry unit], the row is in [dict get $row unit]"
            }
            lappend entries [list [dict get $entry where] [dict get $entry value]]
            set label [dict get $entry netlist]
            if {[dict exists $netlists [dict get $row figure]]} {
                set label [dict get $netlists [dict get $row figure]]
            } elseif {[dict exists $netlists $bench]} {
                set label [dict get $netlists $bench]
                if {$label eq {}} {
                    error "row $name: the run folders of bench $bench do not show its netlist"
                }
            }
            if {$label ni $labels} {
                lappend labels $label
            }
        }
        set summary [summary $entries]
        set conditions [conditions $summary]
        if {$bench in $once} {
            set conditions "one run"
        }
        lappend result [dict merge $line [dict create measured 1 \
            min [number [dict get $summary min]] \
            typ [expr {[dict get $summary typ] eq {} ? {} : [number [dict get $summary typ]]}] \
            max [number [dict get $summary max]] \
            conditions $conditions netlist [join $labels {; }]]]
    }
    return $result
}

# A list-table of rows in reStructuredText
proc tables::list_table {rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: 30 16 8 8 8 10 6 14" ""]
    set header {Parameter Conditions Min Typ Max Limit Unit Netlist}
    set body [list $header]
    foreach row $rows {
        set about [dict get $row about]
        if {[dict get $row stretch]} {
            append about " (stretch)"
        }
        if {[dict get $row measured]} {
            lappend body [list $about [dict get $row conditions] [dict get $row min] \
                [dict get $row typ] [dict get $row max] [dict get $row limit] \
                [dict get $row unit] [dict get $row netlist]]
        } else {
            lappend body [list $about "not measured" {} {} {} [dict get $row limit] \
                [dict get $row unit] {}]
        }
    }
    foreach cells $body {
        set first 1
        foreach cell $cells {
            set lead [expr {$first ? "   * - " : "     - "}]
            lappend lines [string trimright "$lead$cell"]
            set first 0
        }
    }
    return [join $lines \n]
}
