#------------------------------------------------------------------------------
# vs_ladder.tcl  Reference ladder with its two cut switches
#------------------------------------------------------------------------------

#==============================================================================
# Units
#==============================================================================
# Ladder units from left to right: name, length, net of the lower head, net
# of the upper head. Neighbours that share a net are bridged on that side, so
# the string runs up and down and every odd junction lies at the bottom. The
# dummies at both ends are tied to VSS, so LVS drops them as shorted.
set units {
    {XD1   3.1  VSS  VSS}
    {XR1   3.1  n1   bot}
    {XR2   3.1  n1   n2}
    {XR3   3.1  T3   n2}
    {XR4   3.1  T3   n4}
    {XR5   3.1  T5   n4}
    {XR6   3.1  T5   n6}
    {XR7   3.1  T7   n6}
    {XR8   3.1  T7   n8}
    {XR9   3.1  T9   n8}
    {XR10  3.1  T9   n10}
    {XR11  3.1  T11  n10}
    {XR12  3.1  T11  n12}
    {XR13  3.1  T13  n12}
    {XR14  3.1  T13  n14}
    {XR15  3.1  n15  n14}
    {XR16  3.1  n15  top}
    {XD2   3.1  VSS  VSS}
}

set taps  {T3 T5 T7 T9 T11 T13}
set ports {VREFP VREFN PDS T3 T5 T7 T9 T11 T13 VDD VSS}

#==============================================================================
# Grid
#==============================================================================
# Units abut on their guard rings, so each has a ring wall on both sides.
set unit_pitch  6.86
set ladder_y    6.2
set bottom_y    0.0
set rail_y      15.5
set row_height  2.72
set track_width 0.9
set bar_gap     0.3

# xbot and xtop centres, the first unit and the right edge
set xbot_x      11.2
set unit_x0     26.1
set xtop_x      168.2
set right_x     190.4

# Heights of the switches, so that each drain bar spans its end unit's head
set xbot_y      8.0
set xtop_y      7.4

#==============================================================================
# Drawing helpers
#==============================================================================
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Contacts are painted after all metal, which would otherwise cover them.
proc contact {layer x1 y1 x2 y2} {
    global contacts
    lappend contacts [list $layer $x1 $y1 $x2 $y2]
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    contact $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc metal_square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A via with a square of metal on each side, large enough for the
# enclosure on two adjacent edges
proc via {layer x y size lower upper} {
    set pairs {mcon {li metal1} via1 {metal1 metal2} via2 {metal2 metal3}}
    lassign [dict get $pairs $layer] below above
    metal_square $below $x $y $lower
    metal_square $above $x $y $upper
    square $layer $x $y $size
}

# Each generator is called once a size, and instances are placed by origin.
proc place {name device params x y {orientation ""}} {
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
    getcell $defs($key) {*}$orientation child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

proc standard_cell {name cell x y} {
    box 0 0 0 0
    getcell sky130_fd_sc_hd__$cell child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# A label is a small rectangle on its metal with one side on the cell's edge.
proc port_label {net layer x1 y1 x2 y2} {
    global labels
    lappend labels [list $net $layer $x1 $y1 $x2 $y2]
}

#==============================================================================
# Cell
#==============================================================================
drc off
snap internal
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
load vs_ladder
select top cell
set contacts {}
set labels {}

#==============================================================================
# Ladder
#==============================================================================
# The generator draws each head's metal1 pad 5.69 wide, from l/2 - 0.025 to
# l/2 + 2.02 off the unit centre, and the ring wall at l/2 + 2.645.
proc head {unit side} {
    global unit_x0 unit_pitch ladder_y units
    set length [lindex $units $unit 1]
    set x      [expr {$unit_x0 + $unit * $unit_pitch}]
    set inner  [expr {$length / 2.0 - 0.025}]
    set outer  [expr {$length / 2.0 + 2.02}]
    if {$side eq "lower"} {
        return [list [expr {$x - 2.845}] [expr {$ladder_y - $outer}] \
                     [expr {$x + 2.845}] [expr {$ladder_y - $inner}]]
    }
    return [list [expr {$x - 2.845}] [expr {$ladder_y + $inner}] \
                 [expr {$x + 2.845}] [expr {$ladder_y + $outer}]]
}

set index 0
foreach unit $units {
    lassign $unit name length
    place $name res_high_po_5p73 [list l $length viagt 100] \
        [expr {$unit_x0 + $index * $unit_pitch}] $ladder_y
    incr index
}
set unit_count [llength $units]
set ladder_left  [expr {$unit_x0 - $unit_pitch / 2.0}]
set ladder_right [expr {$unit_x0 + ($unit_count - 0.5) * $unit_pitch}]

# Bridges between neighbours, each drawn alike
for {set i 0} {$i < $unit_count - 1} {incr i} {
    foreach side {lower upper} column {2 3} {
        set net [lindex $units $i $column]
        if {$net eq "VSS" || $net ne [lindex $units [expr {$i + 1}] $column]} {
            continue
        }
        lassign [head $i $side] x1 y1 x2 y2
        lassign [head [expr {$i + 1}] $side] x3 y3 x4 y4
        set y_low  [expr {max($y1, $y3)}]
        set y_high [expr {min($y2, $y4)}]
        rect metal1 [expr {$x2 - 0.2}] $y_low [expr {$x3 + 0.2}] $y_high
        set bridge($net) [list [expr {($x2 + $x3) / 2.0}] $y_low $y_high]
    }
}

# Taps
# Every bottom junction gets the same via and track. The six taps run on to
# the bottom edge, and n1 and n15 stop below the ring.
set half_track [expr {$track_width / 2.0}]
foreach net [array names bridge] {
    lassign $bridge($net) x y_low y_high
    if {$y_high > $ladder_y} {
        continue
    }
    contact via1 [expr {$x - 0.4}] [expr {$y_low + 0.15}] [expr {$x + 0.4}] [expr {$y_high - 0.15}]
    if {$net in $taps} {
        set y_end $bottom_y
        port_label $net metal2 [expr {$x - 0.3}] $bottom_y [expr {$x + 0.3}] [expr {$bottom_y + 0.3}]
    } else {
        set y_end [expr {$ladder_y - 4.6}]
    }
    rect metal2 [expr {$x - $half_track}] $y_end [expr {$x + $half_track}] [expr {$y_high - 0.05}]
}

# Ring strap along the top walls
set wall_y [expr {$ladder_y + 3.1 / 2.0 + 2.645}]
rect metal1 [expr {$ladder_left + 0.2}] [expr {$wall_y - 0.115}] \
            [expr {$ladder_right - 0.2}] [expr {$wall_y + 0.115}]

# Dummy heads to the strap on their outer sides
foreach unit [list 0 [expr {$unit_count - 1}]] side {-1 1} {
    lassign [head $unit lower] x1 y1 x2 y2
    set x_pad  [expr {$side < 0 ? $x1 : $x2}]
    set x_wall [expr {$x_pad + $side * 0.4}]
    rect metal1 $x_pad $y1 $x_wall [expr {$wall_y + 0.115}]
}

#==============================================================================
# Cut switches
#==============================================================================
# Both switches lie on their side with the fingers along the ladder, so the
# cell grows little in height. Strip k of a switch lies k - nf/2 pitches
# above its centre. Even strips are sources and odd ones drains. Every strip
# is widened in metal1 over its whole length, and a via row takes it to the
# metal2 bar over its own half: drains on the ladder's side, sources on the
# reference's side.
proc switch_strips {left right y nf pitch width drain_side} {
    global bar_gap
    set middle [expr {($left + $right) / 2.0}]
    set reach  [expr {($right - $left) / 2.0 - 0.4}]
    for {set k 0} {$k <= $nf} {incr k} {
        set strip_y [expr {$y + ($k - $nf / 2.0) * $pitch}]
        set side    [expr {$k % 2 ? $drain_side : -$drain_side}]
        rect metal1 $left [expr {$strip_y - $width / 2.0}] $right [expr {$strip_y + $width / 2.0}]
        contact via1 [expr {$middle + $side * ($bar_gap + 0.1)}] [expr {$strip_y - 0.13}] \
                     [expr {$middle + $side * $reach}]        [expr {$strip_y + 0.13}]
    }

    # Drain bar, then source bar
    set bars {}
    set sides [list $drain_side [expr {-$drain_side}]]
    set outer [list [expr {$nf / 2.0 - 1}] [expr {$nf / 2.0}]]
    foreach side $sides strips $outer {
        set x1   [expr {$middle + $side * $bar_gap}]
        set x2   [expr {$middle + $side * ($reach + 0.1)}]
        set half [expr {$strips * $pitch + 0.2}]
        set bar  [list [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]]
        rect metal2 {*}$bar
        lappend bars $bar
    }
    return $bars
}

# Drain stubs over the end units
set stub_low  [expr {$ladder_y + 0.3}]
set stub_high 13.5

# xbot on VREFN
place xbot nfet_01v8_lvt {w 20 l 0.15 nf 10 topc 1 botc 0 viagl 100} $xbot_x $xbot_y 90
lassign [switch_strips [expr {$xbot_x - 10.0}] [expr {$xbot_x + 10.0}] $xbot_y 10 0.48 0.32 1] \
    drain source
lassign $source x1 y1 x2 y2
set exit_high [expr {$xbot_y + 1.9}]
rect metal2 0 $y1 $x2 $exit_high
set y [expr {($y1 + $exit_high) / 2.0}]
port_label VREFN metal2 0 [expr {$y - 0.3}] 0.3 [expr {$y + 0.3}]

# Drain bar to XR1's upper head, passing under the gate vias
lassign [head 1 upper] x1 y1 x2 y2
set gate_y    [expr {$xbot_y + 2.44}]
set strap_low [expr {$xbot_y + 2.92}]
rect metal2 [lindex $drain 0] $stub_low [expr {$x2 + 0.1}] [expr {$gate_y - 0.46}]
rect metal2 [expr {$ladder_left + 0.3}] $stub_low [expr {$x2 + 0.1}] $stub_high
contact via1 [expr {$x1 + 0.25}] [expr {$y1 + 0.125}] [expr {$x2 - 0.25}] [expr {$y2 - 0.125}]

# Gates alternate between the two ends, so both columns of pads are barred
# and joined by a metal2 strap over the ring. The vias sit on narrow metal1
# because the strips end 0.15 um from the pads.
foreach side {-1 1} {
    set x [expr {$xbot_x + $side * 10.275}]
    rect metal1 [expr {$x - 0.13}] [expr {$xbot_y - 2.305}] [expr {$x + 0.13}] [expr {$xbot_y + 2.7}]
    via via1 $x $gate_y 0.26 0.26 0.32
    rect metal2 [expr {$x - 0.16}] $gate_y [expr {$x + 0.16}] [expr {$strap_low + 0.1}]
}
rect metal2 [expr {$xbot_x - 10.435}] $strap_low [expr {$xbot_x + 10.435}] [expr {$strap_low + 0.58}]
set xbot_gate [list $xbot_x [expr {$strap_low + 0.29}]]

# Ring to the VSS rail
set ring_top [expr {$xbot_y + 2.97}]
rect metal1 [expr {$xbot_x - 8.0}] [expr {$ring_top - 0.115}] [expr {$xbot_x - 5.0}] $rail_y
rect metal1 [expr {$xbot_x + 5.0}] [expr {$ring_top - 0.115}] [expr {$xbot_x + 8.0}] $rail_y

# xtop on VREFP
place xtop pfet_01v8_lvt {w 40 l 0.35 nf 20 topc 1 botc 0 viagl 100} $xtop_x $xtop_y 90
lassign [switch_strips [expr {$xtop_x - 20.18}] [expr {$xtop_x + 19.82}] $xtop_y 20 0.64 0.46 -1] \
    drain source
lassign $source x1 y1 x2 y2
set exit_high [expr {$xtop_y + 4.0}]
rect metal2 $x1 $y1 $right_x $exit_high
set y [expr {($y1 + $exit_high) / 2.0}]
port_label VREFP metal2 [expr {$right_x - 0.3}] [expr {$y - 0.3}] $right_x [expr {$y + 0.3}]

# Drain bar to XR16's upper head
lassign [head [expr {$unit_count - 2}] upper] x1 y1 x2 y2
rect metal2 [expr {$x1 - 0.1}] $stub_low [lindex $drain 2] $stub_high
contact via1 [expr {$x1 + 0.25}] [expr {$y1 + 0.125}] [expr {$x2 - 0.25}] [expr {$y2 - 0.125}]

# Gate column over the pads, out through a via at its top
set x [expr {$xtop_x + 20.14}]
set y [expr {$xtop_y + 6.44}]
rect metal1 [expr {$x - 0.13}] [expr {$xtop_y - 6.235}] [expr {$x + 0.13}] [expr {$xtop_y + 6.7}]
via via1 $x $y 0.26 0.32 0.32
set xtop_gate [list $x $y]

# Ring to the VDD rail, crossing VSS in metal2
set ring_top [expr {$xtop_y + 6.97}]
foreach offset {-16 -4} {
    set x [expr {$xtop_x + $offset}]
    via via1 $x $ring_top 0.26 0.32 0.32
    rect metal2 [expr {$x - 0.3}] $ring_top [expr {$x + 0.3}] [expr {$rail_y + $row_height}]
    via via1 $x [expr {$rail_y + $row_height}] 0.26 0.32 0.32
}

#==============================================================================
# Gate drivers
#==============================================================================
# Kit cells in two short rows on the rails, a tap cell at each end. The
# output of each sits over its switch's gate strap or column.
set inv_x [expr {[lindex $xbot_gate 0] - 2.07}]
standard_cell xtap1 tapvpwrvgnd_1 [expr {$inv_x - 0.46}] $rail_y
standard_cell xinv  inv_4         $inv_x                 $rail_y
standard_cell xtap2 tapvpwrvgnd_1 [expr {$inv_x + 2.3}]  $rail_y

set buf_x [expr {[lindex $xtop_gate 0] - 1.615}]
standard_cell xtap3 tapvpwrvgnd_1 [expr {$buf_x - 0.46}] $rail_y
standard_cell xbuf  buf_4         $buf_x                 $rail_y
standard_cell xtap4 tapvpwrvgnd_1 [expr {$buf_x + 2.76}] $rail_y

# Rails across the whole cell
rect metal1 0 [expr {$rail_y - 0.24}] $right_x [expr {$rail_y + 0.24}]
rect metal1 0 [expr {$rail_y + $row_height - 0.24}] $right_x [expr {$rail_y + $row_height + 0.24}]
port_label VSS metal1 0 [expr {$rail_y - 0.2}] 0.3 [expr {$rail_y + 0.2}]
set y [expr {$rail_y + $row_height}]
port_label VDD metal1 0 [expr {$y - 0.2}] 0.3 [expr {$y + 0.2}]

# Ring strap to the VSS rail
foreach x [list $unit_x0 [expr {$unit_x0 + ($unit_count - 1) * $unit_pitch}] \
                [expr {($ladder_left + $ladder_right) / 2.0}]] {
    rect metal1 [expr {$x - 1.0}] $wall_y [expr {$x + 1.0}] $rail_y
}

# Outputs down to the gates
set pin_y [expr {$rail_y + 1.19}]
foreach gate [list $xbot_gate $xtop_gate] {
    lassign $gate x y
    via mcon $x $pin_y 0.17 0.17 0.32
    via via1 $x $pin_y 0.26 0.32 0.32
    rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $pin_y
}

# PDS along the row in metal3, out at the top edge
set inputs [list [expr {$inv_x + 0.23}] [expr {$buf_x + 0.235}]]
foreach x $inputs {
    via mcon $x $pin_y 0.17 0.17 0.32
    via via1 $x $pin_y 0.26 0.32 0.37
    via via2 $x $pin_y 0.28 0.37 0.37
}
rect metal3 [expr {[lindex $inputs 0] - 0.2}] [expr {$pin_y - 0.2}] \
            [expr {[lindex $inputs 1] + 0.2}] [expr {$pin_y + 0.2}]
set top_y [expr {$rail_y + $row_height + 0.24}]
set pds_x [expr {$right_x / 2.0}]
rect metal3 [expr {$pds_x - 0.2}] $pin_y [expr {$pds_x + 0.2}] $top_y
port_label PDS metal3 [expr {$pds_x - 0.2}] [expr {$top_y - 0.3}] [expr {$pds_x + 0.2}] $top_y

# Contacts
foreach item $contacts {
    rect {*}$item
}

#==============================================================================
# Ports
#==============================================================================
# Every label must lie on the bounding box, where the sub-ADC wires it.
select top cell
lassign [box values] left bottom right top
set number 1
foreach net $ports {
    set found [lsearch -index 0 -inline $labels $net]
    if {$found eq ""} {
        error "port $net has no label"
    }
    lassign $found net layer x1 y1 x2 y2
    set edges [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 200.0)}}]
    if {[lindex $edges 0] != $left && [lindex $edges 1] != $bottom &&
        [lindex $edges 2] != $right && [lindex $edges 3] != $top} {
        error "port $net at ($x1, $y1) is not on the bounding box"
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make $number
    incr number
}

#==============================================================================
# Output
#==============================================================================
select top cell
gds write vs_ladder
quit -noprompt
