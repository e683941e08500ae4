#------------------------------------------------------------------------------
# vs_comparator.tcl  Switched-capacitor StrongARM comparator with SR latch
#------------------------------------------------------------------------------
# Coordinates are in microns about the cell's vertical axis. The P half is
# drawn on the left and mirrored to the N half, and the shared lines run
# across the whole cell so that copies abut into a row.

#==============================================================================
# Sizes
#==============================================================================
set cap_size      6.92
set cap_x         5.39
set quad_x        2.5
set finger_pitch  1.68
set gate_line_x   0.6
set track_pitch   0.8
set track_width   0.4
set column_offset 0.8
set rail_half     0.24
set ring_gap      0.35
set channel_gap   0.6
set edge_margin   1.9

# name  model  w  l  nf  x  strips  gate  body  gate offset, left half.
# The n halves of the input and tap gates are drawn as one finger of the
# netlist's total width, because the generator alternates the gate contacts
# of two fingers this short.
set region_s_n {
    {xgnp nfet_01v8_lvt 1   0.15 1  -1.9 {VCM gp}       P1E  VSS  0}
    {xgpp pfet_01v8_lvt 2   0.35 1  -4.3 {VCM gp}       P1EB VDD  0}
    {xsnp nfet_01v8_lvt 2   0.15 1  -7.3 {TAPP ap}      TAP  VSS  0}
    {xtnp nfet_01v8_lvt 2   0.15 1  -9.7 {INP ap}       TRK  VSS  0}
}
set region_s_p {
    {xspp pfet_01v8_lvt 4   0.35 2  -2.6 {TAPP ap TAPP} TAPB VDD -0.7}
    {xtpp pfet_01v8_lvt 4   0.35 2  -5.9 {INP ap INP}   TRKB VDD -0.7}
}
set region_a_p {
    {xrop pfet_01v8     0.6 0.15 1  -7.8 {VDD op}       STRB VDD  0}
    {xrdp pfet_01v8     0.6 0.15 1 -10.2 {VDD dp}       STRB VDD  0}
}

# Input pair and kickback dummies, left column from the bottom: lower
# strip, upper strip, gate. The right column is the mirror image, so the two
# fingers of each device sit on a diagonal of the quad.
set quad_fingers {
    {STRB STRB gn}
    {tail dn   gn}
    {tail dp   gp}
    {STRB STRB gp}
}
array set quad_vertical {tail -4.7 dp -5.3 dn -5.9 STRB -6.5}

# Channel tracks from the bottom up; nets in one entry share a height. In
# the StrongARM channel each pair of a P and an N net lies between shields,
# so both nets of a pair see the same neighbours.
set tracks_s {VDD VCM P1E P1EB TAP TRK {ap an} {TAPP TAPN} INP INN TRKB TAPB}
set tracks_a {STRB tail VSS dp dn VSS op on VSS}
set shared   {INP INN VCM P1E P1EB TRK TRKB TAP TAPB STRB VDD}
set ports    {INP INN TAPP TAPN VCM P1E P1EB TRK TRKB TAP TAPB STRB OUT VDD VSS}

array set mirror_net {
    INP INN  TAPP TAPN  ap an  gp gn  op on  dp dn
    INN INP  TAPN TAPP  an ap  gn gp  on op  dn dp
}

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

proc via {layer x y} {
    set stack {
        via1 {metal1 metal2 0.26 0.32 0.32}
        via2 {metal2 metal3 0.28 0.37 0.37}
        via3 {metal3 metal4 0.32 0.40 0.45}
    }
    lassign [dict get $stack $layer] below above size lower upper
    metal_square $below $x $y $lower
    metal_square $above $x $y $upper
    square $layer $x $y $size
}

proc mirror_name {name} {
    return [string replace $name end end n]
}

# A device of the right half from its left twin
proc mirror_device {spec} {
    global mirror_net
    lassign $spec name model w l nf x strips gate body offset
    set mapped {}
    foreach net [lreverse $strips] {
        lappend mapped [expr {[info exists mirror_net($net)] ? $mirror_net($net) : $net}]
    }
    if {[info exists mirror_net($gate)]} { set gate $mirror_net($gate) }
    return [list [mirror_name $name] $model $w $l $nf [expr {-$x}] $mapped $gate $body [expr {-$offset}]]
}

proc both_halves {specs} {
    set result $specs
    foreach spec $specs {
        lappend result [mirror_device $spec]
    }
    return $result
}

# Each generator is called once a size.
proc generated {model params} {
    global defs
    set key "$model $params"
    if {![info exists defs($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$model gen_tmp {*}$params
        set defs($key) [instance list celldef gen_tmp]
        select cell gen_tmp
        delete
    }
    return $defs($key)
}

proc place {def name x y {orient ""}} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $def child 0 0 parent [um $x] [um $y]
    } else {
        getcell $def $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
    select clear
}

proc fixed_half {def} {
    lassign [cellname list property $def FIXED_BBOX] x1 y1 x2 y2
    return [list [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

# A column runs in metal2 from a device terminal to its track, or to a
# fixed height for nets that leave the channel.
proc column {net x y} {
    global columns
    lappend columns [list $net $x $y]
}

proc connect {net x} {
    global reach
    lappend reach($net) $x
}

#==============================================================================
# Transistors in rows
#==============================================================================
# A row's devices share the edge of their guard rings on the rail side. The
# gate pads face the channel (dir +1 above the row, -1 below it); source and
# drain strips leave on metal2 jogs at the middle of the diffusion, and a
# strip on the body net is tied to the ring in local interconnect.
array set diffusion_shift {n -0.155 p -0.18}
array set pad_rise        {n 0.275  p 0.32}

proc device_geometry {spec} {
    lassign $spec name model w l nf
    set def [generated $model [list w $w l $l nf $nf topc 1 botc 0]]
    lassign [fixed_half $def] ring_x ring_y
    set type [string index $model 0]
    return [list $def $type $ring_x $ring_y]
}

# Extent of a device from its rail-side ring edge to its channel side
proc device_height {spec} {
    global diffusion_shift pad_rise
    lassign $spec name model w l nf
    lassign [device_geometry $spec] def type ring_x ring_y
    set far  [expr {$ring_y + 0.085}]
    set pad  [expr {$diffusion_shift($type) + $w / 2.0 + $pad_rise($type) + 0.46}]
    set near [expr {max($ring_y + 0.085, $pad)}]
    return [list $far $near]
}

proc row_height {specs} {
    set height 0
    foreach spec $specs {
        lassign [device_height $spec] far near
        set height [expr {max($height, $far + $near)}]
    }
    return $height
}

proc draw_row {specs edge dir rail_net rail_y far_y} {
    global diffusion_shift pad_rise column_offset far_nets
    foreach spec $specs {
        lassign $spec name model w l nf x strips gate body offset
        lassign [device_geometry $spec] def type ring_x ring_y
        lassign [device_height $spec] far near
        set y [expr {$edge + $dir * $far}]
        place $def $name $x $y [expr {$dir < 0 ? "v" : ""}]

        set pitch    [expr {$l + 0.29}]
        set middle_y [expr {$y + $dir * $diffusion_shift($type)}]
        set pad_y    [expr {$y + $dir * ($diffusion_shift($type) + $w / 2.0 + $pad_rise($type))}]

        # Source and drain
        for {set i 0} {$i <= $nf} {incr i} {
            set net     [lindex $strips $i]
            set strip_x [expr {$x + ($i - $nf / 2.0) * $pitch}]
            set side    [expr {$i == 0 ? -1 : ($i == $nf ? 1 : 0)}]
            if {$net eq $body} {
                rect locali $strip_x [expr {$middle_y - 0.085}] \
                            [expr {$x + $side * ($ring_x + 0.085)}] [expr {$middle_y + 0.085}]
                continue
            }
            if {$side == 0} {
                set column_x $strip_x
                rect metal1 [expr {$strip_x - 0.16}] [expr {$middle_y - 0.16}] \
                            [expr {$strip_x + 0.16}] [expr {$middle_y + 0.16}]
                metal_square metal2 $strip_x $middle_y 0.32
            } else {
                set column_x [expr {$x + $side * ($nf == 1 ? $column_offset : 1.4)}]
                set inner    [expr {$strip_x - $side * 0.13}]
                rect metal1 $inner [expr {$middle_y - 0.16}] [expr {$strip_x + $side * 0.16}] [expr {$middle_y + 0.16}]
                rect metal2 $inner [expr {$middle_y - 0.16}] [expr {$column_x + $side * 0.13}] [expr {$middle_y + 0.16}]
            }
            square via1 $strip_x $middle_y 0.26
            if {[info exists far_nets($net)]} {
                column $net $column_x [list $middle_y $far_y]
            } else {
                column $net $column_x [list $middle_y track]
            }
        }

        # Gate pads joined and carried out past the ring side
        set gate_x [expr {$x + $offset}]
        set pad_half [expr {($nf - 1) * $pitch / 2.0 + 0.155}]
        rect metal1 [expr {min($x - $pad_half, $gate_x - 0.16)}] [expr {$pad_y - 0.115}] \
                    [expr {max($x + $pad_half, $gate_x + 0.16)}] [expr {$pad_y + 0.115}]
        rect metal1 [expr {$gate_x - 0.16}] $pad_y [expr {$gate_x + 0.16}] [expr {$pad_y + $dir * 0.46}]
        set via_y [expr {$pad_y + $dir * 0.3}]
        via via1 $gate_x $via_y
        column $gate $gate_x [list $via_y track]

        # Guard ring to its rail, or up a column on the side toward the axis
        # where the body is not the rail's net
        set ring_far  [expr {$y - $dir * $ring_y}]
        set ring_near [expr {$y + $dir * $ring_y}]
        if {$body eq $rail_net} {
            rect metal1 [expr {$x - 0.13}] [expr {$ring_far + $dir * 0.145}] [expr {$x + 0.13}] $rail_y
            square mcon $x $ring_far 0.17
        } else {
            set body_x [expr {$x - ($x < 0 ? -1 : 1) * $column_offset}]
            set body_y [expr {$ring_near + $dir * 0.35}]
            rect metal1 [expr {$body_x - 0.16}] [expr {$ring_near - $dir * 0.16}] [expr {$body_x + 0.16}] $body_y
            square mcon $body_x $ring_near 0.17
            via via1 $body_x $body_y
            column $body $body_x [list $body_y track]
        }
    }
}

proc row_extent {specs} {
    set left 0
    set right 0
    foreach spec $specs {
        lassign $spec name model w l nf x
        lassign [device_geometry $spec] def type ring_x ring_y
        set left  [expr {min($left, $x - $ring_x - 0.3, $x - 1.6)}]
        set right [expr {max($right, $x + $ring_x + 0.3, $x + 1.6)}]
    }
    return [list $left $right]
}

proc place_tracks {nets start} {
    global track_y track_pitch shields
    set index 0
    foreach entry $nets {
        set y [expr {$start + $index * $track_pitch}]
        foreach net $entry {
            if {$net eq "VSS"} {
                lappend shields $y
            } else {
                set track_y($net) $y
            }
        }
        incr index
    }
    return [expr {$start + ($index - 1) * $track_pitch}]
}

#==============================================================================
# Cell
#==============================================================================
drc off
snap internal
load vs_comparator
select top cell
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
set contacts {}
set columns  {}
set shields  {}

#==============================================================================
# Standard-cell row
#==============================================================================
# Output latch on the bottom row, mirrored about the axis. xdummy loads q
# as xout loads qb. Fill cells in the middle put the buffer inputs under
# the latch drains.
set buffer_left -2.99
set latch_left  -4.37
set row_cells [list \
    [list tapvpwrvgnd_1 xtapl   [expr {$latch_left - 1.84}] ""] \
    [list inv_1         xdummy  $latch_left                  h] \
    [list nor2_1        xlatchp $latch_left                  ""] \
    [list inv_1         xbufp   $buffer_left                 ""] \
    [list fill_1        xfilla  -1.61                        ""] \
    [list fill_2        xfillb  -1.15                        ""] \
    [list tapvpwrvgnd_1 xtapc   -0.23                        ""] \
    [list fill_2        xfillc   0.23                        ""] \
    [list fill_1        xfilld   1.15                        ""] \
    [list inv_1         xbufn   [expr {-$buffer_left}]       h] \
    [list nor2_1        xlatchn [expr {-$latch_left}]        h] \
    [list inv_1         xout    [expr {-$latch_left}]        ""] \
    [list tapvpwrvgnd_1 xtapr   [expr {-$latch_left + 1.38}] ""] \
]
foreach entry $row_cells {
    lassign $entry cell name x orient
    box 0 0 0 0
    if {$orient eq ""} {
        getcell sky130_fd_sc_hd__$cell child 0 0 parent [um $x] 0um
    } else {
        getcell sky130_fd_sc_hd__$cell $orient child 0 0 parent [um $x] 0um
    }
    identify $name
    select clear
}

# Pins from each cell's left edge, or right edge when flipped (a flipped
# cell is also placed by its right edge)
proc pin {left local {flipped 0}} {
    return [expr {$flipped ? $left - $local : $left + $local}]
}
set op_x      [pin $buffer_left 0.485]
set opb_y_x   [pin $buffer_left 0.885]
set latch_a_x [pin $latch_left 1.12]
set latch_b_x [pin $latch_left 0.26]
set latch_y_x [pin $latch_left 0.69]
set dummy_a_x [pin $latch_left 0.485 1]
set out_a_x   [pin [expr {-$latch_left}] 0.485]
set out_y_x   [pin [expr {-$latch_left}] 0.95]
set pin_y     1.195
set upper_y   1.9
set q_y       0.55
set qb_y      0.75

# A contact onto a pin, with the least metal1 the rules allow
proc landing {x y} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    square mcon $x $y 0.17
}

# op and on onto the buffers
foreach side {-1 1} net {op on} {
    set x [expr {$side * -$op_x}]
    landing $x $pin_y
    via via1 $x $pin_y
    column $net $x [list $pin_y track]
}

# opb and onb into the latch
foreach side {-1 1} {
    set from [expr {$side * -$opb_y_x}]
    set to   [expr {$side * -$latch_a_x}]
    landing $from $upper_y
    landing $to $pin_y
    rect metal1 $from [expr {$upper_y - 0.115}] $to [expr {$upper_y + 0.115}]
    rect metal1 [expr {$to - 0.115}] $pin_y [expr {$to + 0.115}] $upper_y
}

# q in metal1 under the pins
set latch_y_y 1.05
foreach x [list $latch_y_x $dummy_a_x [expr {-$latch_b_x}]] top [list $latch_y_y $pin_y $pin_y] {
    landing $x $top
    rect metal1 [expr {$x - 0.115}] [expr {$q_y - 0.115}] [expr {$x + 0.115}] $top
}
rect metal1 [expr {$dummy_a_x - 0.115}] [expr {$q_y - 0.115}] [expr {-$latch_b_x + 0.115}] [expr {$q_y + 0.115}]

# qb in metal3 across q
foreach x [list [expr {-$latch_y_x}] $latch_b_x $out_a_x] top [list $latch_y_y $pin_y $pin_y] {
    landing $x $top
    via via1 $x $top
    via via2 $x $qb_y
    rect metal2 [expr {$x - 0.16}] $qb_y [expr {$x + 0.16}] $top
}
rect metal3 [expr {$latch_b_x - 0.185}] [expr {$qb_y - 0.185}] [expr {$out_a_x + 0.185}] [expr {$qb_y + 0.185}]

# OUT leaves through the bottom edge
set bottom_y -0.7
landing $out_y_x $upper_y
via via1 $out_y_x $upper_y
rect metal2 [expr {$out_y_x - 0.13}] $bottom_y [expr {$out_y_x + 0.13}] $upper_y

#==============================================================================
# StrongARM, p row and channel
#==============================================================================
# xlpp sits under xlnp, on the same op and on columns
set latch_x [expr {$op_x - $column_offset}]
lappend region_a_p [list xlpp pfet_01v8 2 0.15 1 $latch_x {VDD op} on VDD 0]
set row_a_p [both_halves $region_a_p]
set vpwr_y  2.72
set p_edge  [expr {$vpwr_y + $rail_half + $ring_gap}]
set p_top   [expr {$p_edge + [row_height $row_a_p]}]
draw_row $row_a_p $p_edge 1 VDD $vpwr_y 0

set channel_a [expr {$p_top + $channel_gap}]
set channel_a_top [place_tracks $tracks_a $channel_a]

#==============================================================================
# StrongARM, n row
#==============================================================================
# xlnp drains into the column that drops onto xbufp. The tail device is
# drawn as two mirrored fingers.
set region_a_n [list \
    [list xlnp   nfet_01v8 1.5 0.15 1 $latch_x {dp op}    on   VSS 0] \
    [list xtailp nfet_01v8 1   0.15 1 -1.1     {VSS tail} STRB VSS 0]]
set row_a_n [both_halves $region_a_n]
set n_edge [expr {$channel_a_top + $channel_gap + [row_height $row_a_n]}]
set vss_a_y [expr {$n_edge + $ring_gap + $rail_half}]
draw_row $row_a_n $n_edge -1 VSS $vss_a_y 0

#==============================================================================
# Input quad
#==============================================================================
set quad_def [generated nfet_01v8 {w 2 l 0.25 nf 1 topc 1 botc 0}]
set y0 [expr {$vss_a_y + $rail_half + 0.5 + 0.925}]
for {set k 0} {$k < 4} {incr k} {
    set finger_y($k) [expr {$y0 + $k * $finger_pitch}]
}

foreach side {-1 1} orient {90 90h} {
    set center [expr {$side * $quad_x}]
    set outer  [expr {$center + $side * 1.155}]
    for {set k 0} {$k < 4} {incr k} {
        lassign [lindex $quad_fingers $k] lower upper gate
        if {$side > 0} {
            foreach var {lower upper gate} {
                set net [set $var]
                if {[info exists mirror_net($net)]} { set $var $mirror_net($net) }
            }
        }
        set y $finger_y($k)
        place $quad_def [format "xq%s%d" [expr {$side < 0 ? "l" : "r"}] $k] $center $y $orient

        # Strips out to their verticals
        foreach net [list $lower $upper] strip_y [list [expr {$y - 0.27}] [expr {$y + 0.27}]] {
            set base $quad_vertical([expr {[info exists mirror_net($net)] && $side > 0 ? $mirror_net($net) : $net}])
            set vertical_x [expr {$side * -$base}]
            rect metal1 [expr {$outer - $side * 0.1}] [expr {$strip_y - 0.115}] $vertical_x [expr {$strip_y + 0.115}]
            via via1 $vertical_x $strip_y
            column $net $vertical_x [list $strip_y track]
        }

        # Gate pad toward the middle
        set pad_x [expr {$center - $side * 1.12}]
        set gate_line($side,$k) $pad_x
    }

    # Rings to the rail below
    set ring_y [expr {$y0 - 0.84}]
    rect metal1 [expr {$center - 0.13}] $vss_a_y [expr {$center + 0.13}] [expr {$ring_y + 0.145}]
    square mcon $center $ring_y 0.17
}

# Gate lines. gp holds the upper-left and lower-right fingers, gn the others;
# they cross once between the middle rows, gp on metal2 and gn on metal1, and
# gn drops to metal2 for the same length on either side of the crossing.
set riser_y [expr {$finger_y(3) + 1.7}]
set mid_y   [expr {($finger_y(1) + $finger_y(2)) / 2.0}]
proc gate_bar {pad_x line_x y} {
    set x1 [expr {min($pad_x, $line_x)}]
    set x2 [expr {max($pad_x, $line_x)}]
    rect metal1 [expr {$x1 - 0.115}] [expr {$y - 0.115}] [expr {$x2 + 0.115}] [expr {$y + 0.115}]
}
set line $gate_line_x
foreach side {-1 1} {
    set line_x [expr {$side * $line}]
    gate_bar $gate_line($side,3) $line_x $finger_y(3)
    gate_bar $gate_line($side,2) $line_x $finger_y(2)
    gate_bar $gate_line($side,1) $line_x $finger_y(1)
    gate_bar $gate_line($side,0) $line_x $finger_y(0)
    rect metal1 [expr {$line_x - 0.115}] [expr {$finger_y(2) - 0.115}] [expr {$line_x + 0.115}] [expr {$riser_y - 0.3}]
    rect metal1 [expr {$line_x - 0.115}] [expr {$finger_y(0) - 0.115}] [expr {$line_x + 0.115}] [expr {$finger_y(1) + 0.115}]
}

# gp across on metal2
rect metal1 [expr {-$line}] [expr {$finger_y(2) - 0.115}] 0.16 [expr {$finger_y(2) + 0.115}]
rect metal1 -0.16 [expr {$finger_y(1) - 0.115}] $line [expr {$finger_y(1) + 0.115}]
via via1 0 $finger_y(2)
via via1 0 $finger_y(1)
rect metal2 -0.13 $finger_y(1) 0.13 $finger_y(2)

# gn down on metal2 and across on metal1
via via1 $line $finger_y(2)
via via1 $line $mid_y
via via1 [expr {-$line}] $mid_y
via via1 [expr {-$line}] $finger_y(1)
rect metal2 [expr {$line - 0.13}] $mid_y [expr {$line + 0.13}] $finger_y(2)
rect metal2 [expr {-$line - 0.13}] $finger_y(1) [expr {-$line + 0.13}] $mid_y
rect metal1 [expr {-$line}] [expr {$mid_y - 0.115}] $line [expr {$mid_y + 0.115}]

# Risers to the bottom plates
set plate_bottom [expr {$riser_y + 0.55}]
foreach side {-1 1} {
    set x [expr {$side * $line}]
    via via1 $x [expr {$riser_y - 0.45}]
    rect metal2 [expr {$x - 0.185}] [expr {$riser_y - 0.45}] [expr {$x + 0.185}] $riser_y
    via via2 $x $riser_y
    rect metal3 [expr {$x - $side * 0.185}] [expr {$riser_y - 0.185}] \
                [expr {$side * ($cap_x - 4.39 + 0.2)}] [expr {$plate_bottom + 0.3}]
}

#==============================================================================
# Sampling capacitors
#==============================================================================
# Mirror images about the axis, with the bottom plates (gate side) joined
# at their inner corners and the top plates (input side) on metal4
set cap_def [generated cap_mim_m3_1 [list w $cap_size l $cap_size]]
set cap_y   [expr {$plate_bottom + 3.66}]
place $cap_def xcp [expr {-$cap_x}] $cap_y
place $cap_def xcn $cap_x $cap_y h
set plate_top [expr {$cap_y + 3.66}]
set top_plate [expr {$cap_y + 3.27}]

#==============================================================================
# Sampling switches
#==============================================================================
set row_s_n  [both_halves $region_s_n]
set row_s_p  [both_halves $region_s_p]
set vss_s_y  [expr {$plate_top + 0.9}]
set n_s_edge [expr {$vss_s_y + $rail_half + $ring_gap}]
set far_nets(gp) 1
set far_nets(gn) 1
draw_row $row_s_n $n_s_edge 1 VSS $vss_s_y $vss_s_y
unset far_nets

set channel_s [expr {$n_s_edge + [row_height $row_s_n] + $channel_gap}]
set channel_s_top [place_tracks $tracks_s $channel_s]
set p_s_edge [expr {$channel_s_top + $channel_gap + [row_height $row_s_p]}]
set vdd_s_y  [expr {$p_s_edge + $ring_gap + $rail_half}]
draw_row $row_s_p $p_s_edge -1 VDD $vdd_s_y 0
set top_y [expr {$vdd_s_y + $rail_half + 0.6}]

# Gate-side plates from the reset switches, dropped beside the plate's own
# contacts and clear of the MIM
set gate_switch_n [lindex $region_s_n 0 5]
set gate_switch_p [lindex $region_s_n 1 5]
foreach side {-1 1} {
    set near [expr {-$side * ($gate_switch_n + $column_offset)}]
    set far  [expr {-$side * ($gate_switch_p + $column_offset)}]
    set drop [expr {$side * 2.0}]
    rect metal2 [expr {$far + $side * 0.13}] [expr {$vss_s_y - 0.16}] [expr {$near - $side * 0.13}] [expr {$vss_s_y + 0.16}]
    rect metal2 [expr {$drop - 0.13}] [expr {$cap_y + 3.2}] [expr {$drop + 0.13}] $vss_s_y
    via via2 $drop [expr {$cap_y + 3.2}]
}

# Input-side plates and tap inputs on metal4
set ap_drop   5.2
set tapp_drop 5.5
foreach side {-1 1} net {ap an} tap {TAPP TAPN} {
    set x [expr {$side * $ap_drop}]
    via via3 $x $track_y($net)
    rect metal4 [expr {$x - 0.3}] [expr {$top_plate - 0.3}] [expr {$x + 0.3}] $track_y($net)
    connect $net $x
    set x [expr {$side * $tapp_drop}]
    via via3 $x $track_y($tap)
    rect metal4 [expr {$x - 0.3}] $track_y($tap) [expr {$x + 0.3}] $top_y
    connect $tap $x
    set port_x($tap) $x
}

#==============================================================================
# Nwell over the p rows
#==============================================================================
foreach specs [list $row_a_p $row_s_p] dir {1 -1} edge [list $p_edge $p_s_edge] {
    lassign [row_extent $specs] left right
    set far_y  [expr {$edge - $dir * 0.2}]
    set near_y [expr {$edge + $dir * ([row_height $specs] + 0.2)}]
    if {$dir > 0} {
        set far_y [expr {$vpwr_y - 0.3}]
    }
    rect nwell $left $far_y $right $near_y
}

#==============================================================================
# Columns and tracks
#==============================================================================
set half_width 0
foreach specs [list $row_a_p $row_a_n $row_s_n $row_s_p] {
    lassign [row_extent $specs] left right
    set half_width [expr {max($half_width, -$left, $right)}]
}
set half_width [expr {$half_width + $edge_margin}]

# A column of a P or N net runs on to its twin's track where that is
# farther, so both nets of a pair cross the same tracks for the same length.
proc column_end {net from} {
    global track_y mirror_net
    set to $track_y($net)
    if {[info exists mirror_net($net)] && [info exists track_y($mirror_net($net))]} {
        set twin $track_y($mirror_net($net))
        set to [expr {$from > $to ? min($to, $twin) : max($to, $twin)}]
    }
    return $to
}

# Two columns of different nets must not overlap
foreach first $columns {
    lassign $first net x span
    lassign $span from to
    if {$to eq "track"} { set to [column_end $net $from] }
    lappend drawn [list $net $x [expr {min($from, $to)}] [expr {max($from, $to)}]]
}
foreach first $drawn {
    foreach second $drawn {
        lassign $first net1 x1 low1 high1
        lassign $second net2 x2 low2 high2
        if {$net1 ne $net2 && abs($x1 - $x2) < 0.5 && $low1 < $high2 + 0.3 && $low2 < $high1 + 0.3} {
            error "$net1 column at $x1 meets $net2 column at $x2"
        }
        if {$net1 eq $net2 && abs($x1 - $x2) > 0.01 && abs($x1 - $x2) < 0.55} {
            error "$net1 columns at $x1 and $x2 are too close"
        }
    }
}

foreach entry $columns {
    lassign $entry net x span
    lassign $span from to
    if {$to eq "track"} {
        via via2 $x $track_y($net)
        connect $net $x
        set to [column_end $net $from]
    }
    rect metal2 [expr {$x - 0.13}] [expr {min($from, $to) - 0.13}] [expr {$x + 0.13}] [expr {max($from, $to) + 0.13}]
}

set half [expr {$track_width / 2.0}]
foreach y $shields {
    rect metal3 [expr {-$half_width}] [expr {$y - $half}] $half_width [expr {$y + $half}]
}
foreach net [array names track_y] {
    set y $track_y($net)
    if {$net in $shared} {
        rect metal3 [expr {-$half_width}] [expr {$y - $half}] $half_width [expr {$y + $half}]
    } else {
        set xs $reach($net)
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - $half}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $half}]
    }
}

#==============================================================================
# Rails and straps
#==============================================================================
# Each rail runs edge to edge. Straps near both edges join the rails of one
# supply, the shields and the VDD track of the switch channel.
set vss_rails [list 0 $vss_a_y $vss_s_y]
set vdd_rails [list $vpwr_y $vdd_s_y]
foreach y [concat $vss_rails $vdd_rails] {
    rect metal1 [expr {-$half_width}] [expr {$y - $rail_half}] $half_width [expr {$y + $rail_half}]
}
foreach side {-1 1} {
    set vss_x [expr {$side * ($half_width - 0.7)}]
    set vdd_x [expr {$side * ($half_width - 1.3)}]
    rect metal2 [expr {$vss_x - 0.2}] -0.2 [expr {$vss_x + 0.2}] [expr {$vss_s_y + 0.2}]
    rect metal2 [expr {$vdd_x - 0.2}] [expr {$vpwr_y - 0.2}] [expr {$vdd_x + 0.2}] [expr {$vdd_s_y + 0.2}]
    foreach y $vss_rails { via via1 $vss_x $y }
    foreach y $vdd_rails { via via1 $vdd_x $y }
    foreach y $shields { via via2 $vss_x $y }
    via via2 $vdd_x $track_y(VDD)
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
    switch $net {
        TAPP - TAPN { set layer metal4; set x $port_x($net); set y $top_y }
        OUT         { set layer metal2; set x $out_y_x;      set y $bottom_y }
        VDD         { set layer metal1; set x [expr {-$half_width}]; set y $vdd_s_y }
        VSS         { set layer metal1; set x [expr {-$half_width}]; set y $vss_s_y }
        default     { set layer metal3; set x [expr {-$half_width}]; set y $track_y($net) }
    }
    box [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
    port make $number
    incr number
}

# Every port on the bounding box
select top cell
lassign [box values] cell_x1 cell_y1 cell_x2 cell_y2
foreach net $ports {
    box 1 1 1 1
    findlabel $net
    lassign [box values] x y
    if {$x != $cell_x1 && $x != $cell_x2 && $y != $cell_y1 && $y != $cell_y2} {
        error "port $net at ($x, $y) is not on the cell's edge ($cell_x1 $cell_y1 $cell_x2 $cell_y2)"
    }
}

#==============================================================================
# Output
#==============================================================================
select top cell
gds write vs_comparator
quit -noprompt
