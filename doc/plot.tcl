#------------------------------------------------------------------------------
# plot.tcl  Line and marker plots drawn as MVG, saved as PNG
#------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval plot {
    variable figures
    variable panels
    variable count 0

    variable font       DejaVu-Sans
    variable text_size  12
    variable title_size 13
    variable note_size  10
}

#==============================================================================
# Scales and ticks
#==============================================================================
# A tick step of 1, 2, 2.5 or 5 times a power of ten that gives about count
# intervals over the span.
proc plot::step {span {count 5}} {
    if {$span <= 0} {
        error "plot: empty span $span"
    }
    set raw [expr {double($span) / $count}]
    set decade [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 2.5 5 10} {
        if {$factor * $decade >= $raw * 0.999} {
            return [expr {$factor * $decade}]
        }
    }
}

# Range of the values, widened to whole tick steps
proc plot::range {values {count 5}} {
    set low Inf
    set high -Inf
    foreach value $values {
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    if {$low == Inf} {
        error "plot: no values to scale"
    }
    if {$high - $low < 1e-12 * max(abs($low), abs($high), 1e-30)} {
        set pad [expr {$low == 0 ? 1.0 : abs($low) * 0.1}]
        set low [expr {$low - $pad}]
        set high [expr {$high + $pad}]
    }
    set step [step [expr {$high - $low}] $count]
    return [list [expr {floor($low / $step + 1e-9) * $step}] \
                 [expr {ceil($high / $step - 1e-9) * $step}]]
}

proc plot::ticks {low high {count 5}} {
    set step [step [expr {$high - $low}] $count]
    set digits [expr {max(0, -int(floor(log10($step) + 1e-9)))}]
    if {abs($step * 10 ** $digits - round($step * 10 ** $digits)) > 1e-6} {
        incr digits
    }
    set ticks {}
    set first [expr {ceil($low / $step - 1e-9)}]
    set last [expr {floor($high / $step + 1e-9)}]
    for {set i $first} {$i <= $last} {set i [expr {$i + 1}]} {
        set value [expr {$i * $step}]
        set label [format "%.${digits}f" $value]
        if {[regexp {^-0(\.0*)?$} $label]} {
            set label [string range $label 1 end]
        }
        lappend ticks $value [string map {- \u2212} $label]
    }
    return $ticks
}

#==============================================================================
# Figures and panels
#==============================================================================
proc plot::figure {width height title} {
    variable figures
    variable count
    set id figure[incr count]
    set figures($id) [dict create width $width height $height title $title \
        items {} notes {}]
    return $id
}

# Place a panel at pixel bounds {left top right bottom} with data ranges
# {low high} on each axis, and draw its frame, grid, ticks and labels.
proc plot::panel {figure bounds xrange yrange xlabel ylabel} {
    variable figures
    variable panels
    variable count
    if {![info exists figures($figure)]} {
        error "plot: no figure $figure"
    }
    lassign $bounds left top right bottom
    lassign $xrange xlow xhigh
    lassign $yrange ylow yhigh
    foreach value [list $xlow $xhigh $ylow $yhigh] {
        if {![finite $value]} {
            error "plot: range value '$value' is not a finite number"
        }
    }
    if {$xhigh <= $xlow || $yhigh <= $ylow} {
        error "plot: empty range $xrange by $yrange"
    }
    set id panel[incr count]
    set panels($id) [dict create figure $figure left $left top $top right $right \
        bottom $bottom xlow $xlow xhigh $xhigh ylow $ylow yhigh $yhigh legend {}]

    # Grid and frame
    set grid {}
    set labels {}
    set xcount [expr {max(3, int(($right - $left) / 90))}]
    set ycount [expr {max(2, int(($bottom - $top) / 50))}]
    foreach {value label} [ticks $xlow $xhigh $xcount] {
        set x [xpixel $id $value]
        lappend grid "line $x,$top $x,$bottom"
        lappend labels [list $x [expr {$bottom + 15}] middle $label]
    }
    foreach {value label} [ticks $ylow $yhigh $ycount] {
        set y [ypixel $id $value]
        lappend grid "line $left,$y $right,$y"
        lappend labels [list [expr {$left - 5}] [expr {$y + 4}] end $label]
    }
    add $figure "stroke #dddddd" "stroke-width 1" "fill none" {*}$grid
    add $figure "stroke black" "stroke-width 1" "fill none" \
        "rectangle $left,$top $right,$bottom"

    # Tick labels and axis titles
    add $figure "stroke none" "fill black"
    foreach item $labels {
        lassign $item x y anchor label
        add $figure "text-anchor $anchor" "text $x,$y [quote $label]"
    }
    set xmiddle [expr {($left + $right) / 2.0}]
    set ymiddle [expr {($top + $bottom) / 2.0}]
    add $figure "text-anchor middle" "text $xmiddle,[expr {$bottom + 32}] [quote $xlabel]"
    add $figure "push graphic-context" "translate [expr {$left - 48}],$ymiddle" \
        "rotate -90" "text 0,0 [quote $ylabel]" "pop graphic-context"
    return $id
}

proc plot::xpixel {panel x} {
    variable panels
    dict with panels($panel) {}
    set x [expr {min(max($x, $xlow), $xhigh)}]
    return [format %.2f [expr {$left + ($x - $xlow) / ($xhigh - $xlow) * ($right - $left)}]]
}

# Values beyond the range are drawn on the frame, so a spectrum's floor and
# a rail are not lost.
proc plot::ypixel {panel y} {
    variable panels
    dict with panels($panel) {}
    set y [expr {min(max($y, $ylow), $yhigh)}]
    return [format %.2f [expr {$bottom - ($y - $ylow) / ($yhigh - $ylow) * ($bottom - $top)}]]
}

#==============================================================================
# Data
#==============================================================================
# NaN makes expr raise an error, so it is caught rather than compared.
proc plot::finite {value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} result]} {
        return 0
    }
    return $result
}

proc plot::check_data {xs ys} {
    if {[llength $xs] == 0} {
        error "plot: no points"
    }
    if {[llength $xs] != [llength $ys]} {
        error "plot: [llength $xs] x values for [llength $ys] y values"
    }
    foreach value [concat $xs $ys] {
        if {![finite $value]} {
            error "plot: '$value' is not a finite number"
        }
    }
}

proc plot::options {defaults arguments} {
    set result $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "plot: unknown option $key, expected one of [dict keys $defaults]"
        }
        dict set result $key $value
    }
    return $result
}

proc plot::line {panel xs ys args} {
    variable panels
    check_data $xs $ys
    set o [options {-colour black -width 1.5 -dash {} -label {}} $args]
    set points {}
    foreach x $xs y $ys {
        lappend points "[xpixel $panel $x],[ypixel $panel $y]"
    }
    if {[llength $points] == 1} {
        lappend points [lindex $points 0]
    }
    set figure [dict get $panels($panel) figure]
    add $figure "stroke [dict get $o -colour]" "stroke-width [dict get $o -width]" "fill none" \
        [dash [dict get $o -dash]] "polyline [join $points { }]" "stroke-dasharray none"
    legend_entry $panel line $o
}

proc plot::markers {panel xs ys args} {
    variable panels
    check_data $xs $ys
    set o [options {-colour black -shape circle -size 3.5 -label {}} $args]
    set figure [dict get $panels($panel) figure]
    set items [list "stroke [dict get $o -colour]" "stroke-width 1.2"]
    lappend items [expr {[dict get $o -shape] eq "circle" ? "fill [dict get $o -colour]" : "fill none"}]
    foreach x $xs y $ys {
        lappend items [marker [dict get $o -shape] [xpixel $panel $x] [ypixel $panel $y] [dict get $o -size]]
    }
    add $figure {*}$items
    legend_entry $panel markers $o
}

proc plot::marker {shape x y size} {
    switch -- $shape {
        circle {
            return "circle $x,$y [expr {$x + $size}],$y"
        }
        square {
            return "rectangle [expr {$x - $size}],[expr {$y - $size}] [expr {$x + $size}],[expr {$y + $size}]"
        }
        default {
            error "plot: unknown marker shape $shape"
        }
    }
}

proc plot::hline {panel y args} {
    variable panels
    set o [options {-colour gray50 -dash {6 4} -label {}} $args]
    dict with panels($panel) {}
    line $panel [list $xlow $xhigh] [list $y $y] -colour [dict get $o -colour] \
        -width 1 -dash [dict get $o -dash] -label [dict get $o -label]
}

# A vertical marker across the panel with its text at the top
proc plot::vline {panel x args} {
    variable panels
    set o [options {-colour gray30 -dash {4 3} -text {} -anchor start} $args]
    dict with panels($panel) {}
    line $panel [list $x $x] [list $ylow $yhigh] -colour [dict get $o -colour] \
        -width 1 -dash [dict get $o -dash]
    if {[dict get $o -text] ne {}} {
        set offset [expr {[dict get $o -anchor] eq "end" ? -4 : 4}]
        add $figure "stroke none" "fill [dict get $o -colour]" "text-anchor [dict get $o -anchor]" \
            "text [expr {[xpixel $panel $x] + $offset}],[expr {$top + 14}] [quote [dict get $o -text]]"
    }
}

proc plot::dash {pattern} {
    if {$pattern eq {}} {
        return "stroke-dasharray none"
    }
    return "stroke-dasharray [join $pattern { }]"
}

#==============================================================================
# Legend and notes
#==============================================================================
proc plot::legend_entry {panel kind o} {
    variable panels
    if {[dict get $o -label] eq {}} {
        return
    }
    dict lappend panels($panel) legend [list $kind [dict get $o -label] $o]
}

# Legend in a corner of the panel (nw, ne, sw, se) or at the middle of a side
# (w, e)
proc plot::legend {panel {corner ne}} {
    variable panels
    variable text_size
    dict with panels($panel) {}
    if {[llength $legend] == 0} {
        error "plot: no labelled data for a legend"
    }
    set longest 0
    foreach entry $legend {
        set longest [expr {max($longest, [string length [lindex $entry 1]])}]
    }
    set width [expr {36 + 0.6 * $text_size * $longest}]
    set height [expr {8 + 17 * [llength $legend]}]
    switch -- $corner {
        nw { set x [expr {$left + 8}];           set y [expr {$top + 8}] }
        ne { set x [expr {$right - 8 - $width}]; set y [expr {$top + 8}] }
        sw { set x [expr {$left + 8}];           set y [expr {$bottom - 8 - $height}] }
        se { set x [expr {$right - 8 - $width}]; set y [expr {$bottom - 8 - $height}] }
        w  { set x [expr {$left + 8}];           set y [expr {($top + $bottom - $height) / 2.0}] }
        e  { set x [expr {$right - 8 - $width}]; set y [expr {($top + $bottom - $height) / 2.0}] }
        default { error "plot: unknown legend corner $corner" }
    }
    add $figure "stroke gray60" "stroke-width 1" "fill white" "stroke-dasharray none" \
        "rectangle $x,$y [expr {$x + $width}],[expr {$y + $height}]"
    set row [expr {$y + 4 + 17 / 2.0}]
    foreach entry $legend {
        lassign $entry kind label o
        set x0 [expr {$x + 6}]
        set x1 [expr {$x + 28}]
        set colour [dict get $o -colour]
        if {$kind eq "line"} {
            add $figure "stroke $colour" "stroke-width [dict get $o -width]" "fill none" \
                [dash [dict get $o -dash]] "line $x0,$row $x1,$row" "stroke-dasharray none"
        } else {
            add $figure "stroke $colour" "stroke-width 1.2" \
                [expr {[dict get $o -shape] eq "circle" ? "fill $colour" : "fill none"}] \
                [marker [dict get $o -shape] [expr {($x0 + $x1) / 2.0}] $row [dict get $o -size]]
        }
        add $figure "stroke none" "fill black" "text-anchor start" \
            "text [expr {$x1 + 6}],[expr {$row + 4}] [quote $label]"
        set row [expr {$row + 17}]
    }
}

# A line of small text at the foot of the figure
proc plot::note {figure text} {
    variable figures
    dict lappend figures($figure) notes $text
}

#==============================================================================
# Output
#==============================================================================
proc plot::add {figure args} {
    variable figures
    dict lappend figures($figure) items {*}$args
}

proc plot::quote {text} {
    return "'[string map {\\ \\\\ ' \\'} $text]'"
}

proc plot::mvg {figure} {
    variable figures
    variable font
    variable text_size
    variable title_size
    variable note_size
    dict with figures($figure) {}

    set lines [list "viewbox 0 0 $width $height" \
        "push graphic-context" "stroke none" "fill white" "rectangle 0,0 $width,$height" \
        "pop graphic-context" "font '$font'" "font-size $text_size"]
    lappend lines {*}$items

    lappend lines "stroke none" "fill black" "font-size $title_size" "text-anchor middle" \
        "text [expr {$width / 2.0}],20 [quote $title]"
    set y [expr {$height - 6 - 13 * ([llength $notes] - 1)}]
    lappend lines "font-size $note_size" "fill gray35" "text-anchor start"
    foreach text $notes {
        lappend lines "text 8,$y [quote $text]"
        set y [expr {$y + 13}]
    }
    return [join $lines \n]\n
}

# The PNG is written under a temporary name and moved into place only once
# convert has succeeded, so a failed plot never leaves a half-written file.
# Date chunks are left out so that the same data gives the same file, and 64
# colours keep it small.
proc plot::save {figure path comment} {
    variable figures
    if {[auto_execok convert] eq {}} {
        error "plot: ImageMagick convert is not on PATH"
    }
    dict with figures($figure) {}
    set vector $path.mvg
    set partial $path.partial.png
    set channel [open $vector w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel [mvg $figure]
    close $channel

    set status [catch {exec convert -size ${width}x${height} mvg:$vector +dither -colors 64 \
        -define png:compression-level=9 -define png:exclude-chunks=date,time \
        -set comment $comment $partial 2>@1} output]
    file delete $vector
    if {$status || ![file exists $partial] || [file size $partial] == 0} {
        file delete $partial
        error "plot: convert failed for $path: $output"
    }
    file rename -force $partial $path
    unset figures($figure)
    return $path
}
