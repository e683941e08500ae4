#------------------------------------------------------------------------------
# vs_bias.tcl  Cascode bias generator drawn from kit generators
#------------------------------------------------------------------------------
# Coordinates are in microns and are turned into Magic's internal units
# (5 nm) at the paint call.

units internal
snap internal
drc off

# Magic quits without writing on a script error, and make must not find the
# previous GDS then.
file delete -force vs_bias.gds
load vs_bias -silent

#==============================================================================
# Devices
#==============================================================================
# One slot an entry, left to right. A device gives its name, model, w, l and
# its left, right and gate nets. A group of matched units shares one guard
# ring; each unit has its source on the rail at its left and is given as
# name, drain and gate, or d for a dummy tied to the rail.
set n_slots {
    {device XMIA nfet_01v8     0.5 0.15 PDB VSS   PD}
    {device XMGZ nfet_01v8     1   0.15 NG  VSS   PD}
    {device XMGN nfet_01v8_lvt 1   0.15 NG  IBIAS PDB}
    {group  nfet_01v8 5 2 {d {XMA_A PB NG} {XMR IBIAS IBIAS} {XMA_B PB NG} d}}
    {group  nfet_01v8 7 2 {d {XMNB NB NB} {XMD PC NB} d}}
    {device XMNZ nfet_01v8     1   0.15 NB  VSS   PD}
    {device XMCZ nfet_01v8     1   0.15 NC  VSS   PD}
    {device XMCD nfet_01v8     1.6 4    NC  VSS   NC}
}

set p_slots {
    {device XMIB pfet_01v8     1   0.15 PDB VDD   PD}
    {device XMGP pfet_01v8_lvt 1   0.35 NG  IBIAS PD}
    {group  pfet_01v8 10 2 {d {XMPB_A PB PB} {XMB_A NB PB} {XMC_A NC PB} {XMPB_B PB PB}
                             {XMPB_C PB PB} {XMC_B NC PB} {XMB_B NB PB} {XMPB_D PB PB} d}}
    {device XMPZ pfet_01v8     1   0.15 PB  VDD   PDB}
    {device XMDD pfet_01v8     1.5 1    PC  VDD   PC}
    {device XMDZ pfet_01v8     1   0.15 PC  VDD   PDB}
}

# Channel tracks from the bottom up. IBIAS and PD leave on the west edge,
# the outputs on the east edge, which faces the core.
set tracks {PD PDB NG IBIAS NREF NC NB PC PB}
set ports  {IBIAS PD NREF NB NC PB PC VDD VSS}
set west   {IBIAS PD}

#==============================================================================
# Grid
#==============================================================================
set track_pitch 0.8
set track_width 0.4
set column_out  0.45
set slot_margin 0.5
set group_gap   0.6
set row_gap     0.8
set rail_width  0.8
set rail_gap    0.9

#==============================================================================
# Drawing helpers
#==============================================================================
proc grid {value} { expr {int(round($value * 200.0))} }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc metal_square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Contacts are painted after all metal, which would otherwise cover them.
proc square {layer x y size} {
    global contacts
    set half [expr {$size / 2.0}]
    lappend contacts [list $layer [expr {$x - $half}] [expr {$y - $half}] \
                                  [expr {$x + $half}] [expr {$y + $half}]]
}

# A contact with a square of metal on each side, large enough for the
# enclosure on two adjacent edges
proc via {layer x y} {
    set sizes {via1 {metal1 metal2 0.26 0.32 0.37}
               via2 {metal2 metal3 0.28 0.37 0.4}
               via3 {metal3 metal4 0.32 0.4 0.45}}
    lassign [dict get $sizes $layer] below above size lower upper
    metal_square $below $x $y $lower
    metal_square $above $x $y $upper
    square $layer $x $y $size
}

# Each generator is called once a size; instances are placed by their origin.
proc place {name device params x y {orient ""}} {
    global defs
    set key "$device $params"
    if {![info exists defs($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device gen_tmp {*}$params
        set defs($key) [instance list celldef gen_tmp]
        select cell gen_tmp
        delete
    }
    box 0 0 0 0
    getcell $defs($key) {*}$orient child 0 0 parent [grid $x] [grid $y]
    identify $name
    select clear
}

#==============================================================================
# Generator geometry
#==============================================================================
# With gate contacts on the channel side only, the guard ring is centred on
# the origin and the diffusion is shifted away from the gate pad.
proc geometry {row w l} {
    set ring_x [expr {$l / 2.0 + 0.8}]
    if {$row eq "n"} {
        dict set g params  [list w $w l $l topc 1 botc 0]
        dict set g shift   -0.155
        dict set g pad     [expr {$w / 2.0 + 0.12}]
        dict set g ring_y  [expr {$w / 2.0 + 0.715}]
        dict set g body    VSS
        dict set g toward  1
    } else {
        dict set g params  [list w $w l $l topc 0 botc 1]
        dict set g shift   0.18
        dict set g pad     [expr {-$w / 2.0 - 0.14}]
        dict set g ring_y  [expr {$w / 2.0 + 0.74}]
        dict set g body    VDD
        dict set g toward  -1
    }
    dict set g ring_x $ring_x
    dict set g strip  [expr {$l / 2.0 + 0.145}]
    dict set g end    [expr {[dict get $g shift] + [dict get $g toward] * $w / 2.0}]
    return $g
}

#==============================================================================
# Columns into the channel
#==============================================================================
# n terminals rise on metal2 and p terminals drop on metal4, so the two rows
# never meet on one layer in the channel.
proc rise {net x y} {
    global track_y reach columns
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.185}] [expr {$x + 0.15}] [expr {$track_y($net) + 0.185}]
    via via2 $x $track_y($net)
    lappend reach($net) $x
    lappend columns(metal2) [list $net $x $y $track_y($net)]
}

proc drop {net x y} {
    global track_y reach columns
    rect metal4 [expr {$x - 0.23}] [expr {$track_y($net) - 0.225}] [expr {$x + 0.23}] [expr {$y + 0.225}]
    via via3 $x $track_y($net)
    lappend reach($net) $x
    lappend columns(metal4) [list $net $x $track_y($net) $y]
}

# A terminal on metal1 into the channel. A gate pad is narrower than the
# via's metal1, which is therefore grown toward the channel only, away from
# the strips.
proc terminal {row net x y {pad 0}} {
    if {$pad} {
        set toward [expr {$row eq "n" ? 1 : -1}]
        rect metal1 [expr {$x - 0.16}] [expr {$y - $toward * 0.13}] [expr {$x + 0.16}] [expr {$y + $toward * 0.16}]
        metal_square metal2 $x $y 0.37
        square via1 $x $y 0.26
    } else {
        via via1 $x $y
    }
    if {$row eq "n"} {
        rise $net $x $y
    } else {
        stack $net $x $y
    }
}

# metal2 to a metal4 drop; the metal3 between is grown to its minimum area
proc stack {net x y} {
    via via2 $x $y
    via via3 $x $y
    metal_square metal3 $x $y 0.5
    drop $net $x $y
}

# Guard ring to its rail
proc strap {g x y} {
    global rail_y
    set toward [dict get $g toward]
    set edge [expr {$y - $toward * [dict get $g ring_y]}]
    set contact [expr {$edge + $toward * 0.085}]
    set inner [expr {$edge + $toward * 0.23}]
    square mcon $x $contact 0.17
    rect metal1 [expr {$x - 0.13}] $inner [expr {$x + 0.13}] $rail_y([dict get $g body])
}

# Strip to the guard ring in local interconnect
proc tie {g x y side} {
    set strip [expr {$x + $side * ([dict get $g strip] - 0.085)}]
    set wall  [expr {$x + $side * [dict get $g ring_x]}]
    set yc    [expr {$y + [dict get $g shift]}]
    rect li $strip [expr {$yc - 0.085}] $wall [expr {$yc + 0.085}]
}

#==============================================================================
# Slots
#==============================================================================
proc device_width {w l} { expr {2 * ($l / 2.0 + 0.8 + $::column_out + 0.15 + $::slot_margin)} }

proc draw_device {row spec x y} {
    lassign $spec name model w l left right gate
    set g [geometry $row $w $l]
    place $name $model [dict get $g params] $x $y

    # Gate from the middle of its pad
    terminal $row $gate $x [expr {$y + [dict get $g pad]}] 1

    # A strip on the body net is tied to the ring, any other jogs out on
    # metal2 to a column beside the ring.
    set yc [expr {$y + [dict get $g shift]}]
    foreach side {-1 1} net [list $left $right] {
        if {$net eq [dict get $g body]} {
            tie $g $x $y $side
            continue
        }
        set strip  [expr {$x + $side * [dict get $g strip]}]
        set inner  [expr {$strip - $side * 0.13}]
        set column [expr {$x + $side * ([dict get $g ring_x] + $::column_out)}]
        rect metal1 $inner [expr {$yc - 0.16}] [expr {$strip + $side * 0.16}] [expr {$yc + 0.16}]
        rect metal2 $inner [expr {$yc - 0.16}] $column [expr {$yc + 0.16}]
        square via1 $strip $yc 0.26
        if {$row eq "n"} {
            rise $net $column $yc
        } else {
            stack $net $column $yc
        }
    }
    strap $g $x $y
}

proc draw_unit {row g model unit x y} {
    if {$unit eq "d"} {
        incr ::dummies
        place dummy_$::dummies $model [dict get $g params] $x $y
        set pad [expr {$y + [dict get $g pad]}]
        rect li [expr {$x - [dict get $g ring_x]}] [expr {$pad - 0.085}] \
                [expr {$x + [dict get $g ring_x]}] [expr {$pad + 0.085}]
        tie $g $x $y -1
        tie $g $x $y 1
    } else {
        lassign $unit name drain gate
        place $name $model [dict get $g params] $x $y
        tie $g $x $y -1
        terminal $row $gate $x [expr {$y + [dict get $g pad]}] 1
        set end [expr {$y + [dict get $g end] - [dict get $g toward] * 0.2}]
        terminal $row $drain [expr {$x + [dict get $g strip]}] $end
    }
    strap $g $x $y
}

# Slots left to right from x; returns the east end of the row
proc draw_row {row slots x y} {
    foreach slot $slots {
        set kind [lindex $slot 0]
        if {$kind eq "device"} {
            lassign [lrange $slot 1 end] name model w l
            set half [expr {[device_width $w $l] / 2.0}]
            draw_device $row [lrange $slot 1 end] [expr {$x + $half}] $y
            set x [expr {$x + 2 * $half}]
        } else {
            lassign [lrange $slot 1 end] model w l units
            set g [geometry $row $w $l]
            set ring_x [dict get $g ring_x]
            set pitch [expr {2 * $ring_x - 0.17}]
            set unit_x [expr {$x + $::group_gap + $ring_x}]
            foreach unit $units {
                draw_unit $row $g $model $unit $unit_x $y
                set unit_x [expr {$unit_x + $pitch}]
            }
            set x [expr {$unit_x - $pitch + $ring_x + $::group_gap}]
        }
    }
    return $x
}

#==============================================================================
# Floor plan
#==============================================================================
# The n row sits on y = 0 and the p row on y_p, with the channel between.
set n_half 0
foreach slot $n_slots {
    set w [lindex $slot [expr {[lindex $slot 0] eq "device" ? 4 : 2}]]
    set n_half [expr {max($n_half, $w / 2.0 + 0.715)}]
}
set p_half 0
foreach slot $p_slots {
    set w [lindex $slot [expr {[lindex $slot 0] eq "device" ? 4 : 2}]]
    set p_half [expr {max($p_half, $w / 2.0 + 0.92)}]
}

set track_y0 [expr {$n_half + $row_gap + 0.4}]
set index 0
foreach net $tracks {
    set track_y($net) [expr {$track_y0 + $index * $track_pitch}]
    incr index
}
set track_top [expr {$track_y0 + ($index - 1) * $track_pitch}]
set y_p [expr {$track_top + $row_gap + 0.4 + $p_half}]
set rail_y(VSS) [expr {-$n_half - $rail_gap}]
set rail_y(VDD) [expr {$y_p + $p_half + $rail_gap}]

#==============================================================================
# Rows
#==============================================================================
set dummies 0
set n_end [draw_row n $n_slots 0 0]
set p_end [draw_row p $p_slots 0 $y_p]

#==============================================================================
# Reference resistor
#==============================================================================
# It stands upright at the east end between the rails, the IBIAS end in the
# n row and the NREF end in the p row, and the tracks pass over it.
set x_resistor [expr {max($n_end, $p_end) + 1.0 + 0.95}]
set y_resistor [expr {($rail_y(VSS) + $rail_y(VDD)) / 2.0}]
place XRREF res_high_po_0p35 {l 20} $x_resistor $y_resistor
set end [expr {$y_resistor - 11.0}]
via via1 $x_resistor $end
rise IBIAS $x_resistor $end
set end [expr {$y_resistor + 11.0}]
via via1 $x_resistor $end
stack NREF $x_resistor $end

# Guard ring to VSS
set edge [expr {$y_resistor - 12.645}]
square mcon $x_resistor $edge 0.17
rect metal1 [expr {$x_resistor - 0.13}] [expr {$edge + 0.145}] [expr {$x_resistor + 0.13}] $rail_y(VSS)

set x_left  0
set x_right [expr {$x_resistor + 0.95 + 0.5}]

# One well under the whole p row
rect nwell 0.3 [expr {$y_p - $p_half}] [expr {$p_end - 0.3}] [expr {$y_p + $p_half}]

#==============================================================================
# Rails
#==============================================================================
foreach net {VSS VDD} {
    set half [expr {$rail_width / 2.0}]
    rect metal1 $x_left [expr {$rail_y($net) - $half}] $x_right [expr {$rail_y($net) + $half}]
}

#==============================================================================
# Channel tracks
#==============================================================================
foreach net $tracks {
    set low  [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
    if {$net in $west} {
        set low $x_left
    } elseif {$net in $ports} {
        set high $x_right
    }
    set half [expr {$track_width / 2.0}]
    rect metal3 $low [expr {$track_y($net) - $half}] $high [expr {$track_y($net) + $half}]
}

# No two nets may share a column place on one layer
foreach layer {metal2 metal4} {
    foreach a $columns($layer) {
        lassign $a net1 x1 low1 high1
        foreach b $columns($layer) {
            lassign $b net2 x2 low2 high2
            if {$net1 eq $net2} { continue }
            if {abs($x1 - $x2) < 0.8 && $low1 < $high2 + 0.5 && $low2 < $high1 + 0.5} {
                error "$layer column of $net1 at $x1 meets $net2 at $x2"
            }
        }
    }
}

# Contacts
foreach contact $contacts {
    rect {*}$contact
}

#==============================================================================
# Ports
#==============================================================================
set number 1
foreach net $ports {
    if {$net in {VDD VSS}} {
        set layer metal1
        set y $rail_y($net)
        set half [expr {$rail_width / 2.0}]
    } else {
        set layer metal3
        set y $track_y($net)
        set half [expr {$track_width / 2.0}]
    }
    if {$net in $west} {
        rect $layer $x_left [expr {$y - $half}] [expr {$x_left + 0.4}] [expr {$y + $half}]
    } else {
        rect $layer [expr {$x_right - 0.4}] [expr {$y - $half}] $x_right [expr {$y + $half}]
    }
    label $net c $layer
    port make $number
    incr number
}

# Every port label must lie on the bounding box
select top cell
lassign [box values] left bottom right top
foreach net $ports {
    box 1 1 1 1
    findlabel $net
    lassign [box values] x1 y1 x2 y2
    if {$x1 != $left && $x2 != $right && $y1 != $bottom && $y2 != $top} {
        error "port $net at [box values] is not on the bounding box $left $bottom $right $top"
    }
}

#==============================================================================
# Output
#==============================================================================
select top cell
puts "vs_bias: [lmap value [box values] {expr {$value / 200.0}}]"
gds write vs_bias
quit -noprompt
