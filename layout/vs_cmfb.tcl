#------------------------------------------------------------------------------
# vs_cmfb.tcl  Switched-capacitor CMFB drawn from kit generators
#------------------------------------------------------------------------------

#==============================================================================
# Sizes
#==============================================================================
set cc_w   22.2
set cc_l   22.2
set cr_w   11.03
set cr_l   11.03

# name  type  w  l  left  right  gate, one slot a line (n device, p device)
set slots {
    {XMTA nfet_01v8_lvt 1   0.15 RPP  OUTP P2}   {XMTB pfet_01v8_lvt 1 0.35 RPP  OUTP P2B}
    {XMSA nfet_01v8_lvt 1   0.15 RPP  VCM  REF}  {XMSB pfet_01v8_lvt 1 0.35 RPP  VCM  REFB}
    {XMSC nfet_01v8_lvt 1   0.15 RCP  NREF REF}  {XMSD pfet_01v8_lvt 1 0.35 RCP  NREF REFB}
    {XMTC nfet_01v8_lvt 1   0.15 RCP  CMC  P2}   {XMTD pfet_01v8_lvt 1 0.35 RCP  CMC  P2B}
    {XMGA nfet_01v8     0.5 0.15 VSS  REFB P1}   {XMGC pfet_01v8     2 0.15 NORM REFB P1}
    {XMGB nfet_01v8     0.5 0.15 VSS  REFB PDS}  {XMGD pfet_01v8     2 0.15 NORM VDD  PDS}
    {XMGE nfet_01v8     0.5 0.15 VSS  REF  REFB} {XMGF pfet_01v8     1 0.15 VDD  REF  REFB}
    {XMGG nfet_01v8     0.5 0.15 VSS  P2B  P2}   {XMGH pfet_01v8     1 0.15 VDD  P2B  P2}
    {XMGI nfet_01v8     0.5 0.15 VSS  PDSB PDS}  {XMGJ pfet_01v8     1 0.15 VDD  PDSB PDS}
    {XMPA nfet_01v8_lvt 1   0.15 NREF CMC  PDS}  {XMPB pfet_01v8_lvt 1 0.35 NREF CMC  PDSB}
    {XMTG nfet_01v8_lvt 1   0.15 CMC  RCN  P2}   {XMTH pfet_01v8_lvt 1 0.35 CMC  RCN  P2B}
    {XMSG nfet_01v8_lvt 1   0.15 NREF RCN  REF}  {XMSH pfet_01v8_lvt 1 0.35 NREF RCN  REFB}
    {XMSE nfet_01v8_lvt 1   0.15 VCM  RPN  REF}  {XMSF pfet_01v8_lvt 1 0.35 VCM  RPN  REFB}
    {XMTE nfet_01v8_lvt 1   0.15 OUTN RPN  P2}   {XMTF pfet_01v8_lvt 1 0.35 OUTN RPN  P2B}
}

# Channel tracks from the bottom up
set tracks {P1 P2 PDS REF REFB P2B PDSB NORM VCM NREF RPP RPN RCP RCN OUTP OUTN CMC}
set ports  {OUTP OUTN VCM NREF CMC P1 P2 PDS VDD VSS}

#==============================================================================
# Grid
#==============================================================================
# Columns of a slot, from the device origin: left and right terminals, then
# the n and p gates. They are 0.8 um apart so that via1 and via2 clear.
set slot_pitch  4.2
set col_left   -1.0
set col_right   0.6
set col_gate_n  1.4
set col_gate_p  2.2
set track_pitch 0.8
set track_width 0.4
set cap_gap     2.0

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

# A contact with a square of metal on each side, large enough for the
# enclosure on two adjacent edges
proc via {layer x y size lower upper} {
    set pairs {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
    lassign [dict get $pairs $layer] below above
    metal_square $below $x $y $lower
    metal_square $above $x $y $upper
    square $layer $x $y $size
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
    if {$orient eq ""} {
        getcell $defs($key) child 0 0 parent [um $x] [um $y]
    } else {
        getcell $defs($key) $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
    select clear
}

proc connect {net x} {
    global reach
    lappend reach($net) $x
}

#==============================================================================
# Cell
#==============================================================================
drc off
snap internal
load vs_cmfb
select top cell

#==============================================================================
# Transistor rows
#==============================================================================
# n devices sit on y = 0 and p devices on y_p, with the routing channel
# between. Every terminal leaves on a metal2 column into the channel; a
# source on the body net is tied to the guard ring in local interconnect.
set n_top 0
set p_bottom 0
set n_ring 0
set p_ring 0
foreach {n p} $slots {
    set n_top    [expr {max($n_top,    [lindex $n 2] / 2.0 + 0.39)}]
    set n_ring   [expr {max($n_ring,   [lindex $n 2] / 2.0 + 0.87)}]
    set p_bottom [expr {max($p_bottom, [lindex $p 2] / 2.0 + 0.435)}]
    set p_ring   [expr {max($p_ring,   [lindex $p 2] / 2.0 + 0.915)}]
}
set track_y0 [expr {$n_top + 0.6}]
set track_yn [expr {$track_y0 + ([llength $tracks] - 1) * $track_pitch}]
set y_p      [expr {$track_yn + 0.6 + $p_bottom}]
set y_vss    [expr {-$n_ring - 0.9}]
set y_vdd    [expr {$y_p + $p_ring + 0.9}]
set index 0
foreach net $tracks {
    set track_y($net) [expr {$track_y0 + $index * $track_pitch}]
    incr index
}

set slot_count [expr {[llength $slots] / 2}]
set x_first    [expr {-($slot_count - 1) * $slot_pitch / 2.0 - 0.6}]

proc draw_device {spec x y row rail_y} {
    global col_left col_right col_gate_n col_gate_p columns
    lassign $spec name device w l left right gate
    place $name $device [list w $w l $l] $x $y

    # Offsets from the diffusion centre, as the generator draws one finger
    # in its guard ring
    set sd      [expr {$l / 2.0 + 0.145}]
    set ring_x  [expr {$l / 2.0 + 0.63}]
    if {$row eq "n"} {
        set body    VSS
        set pad_y   [expr {$y + $w / 2.0 + 0.275}]
        set gate_x  [expr {$x + $col_gate_n}]
        set ring_y  [expr {$y - $w / 2.0 - 0.785}]
        set ring_in [expr {$y - $w / 2.0 - 0.64}]
    } else {
        set body    VDD
        set pad_y   [expr {$y - $w / 2.0 - 0.32}]
        set gate_x  [expr {$x + $col_gate_p}]
        set ring_y  [expr {$y + $w / 2.0 + 0.83}]
        set ring_in [expr {$y + $w / 2.0 + 0.685}]
    }

    # Gate pad out past the ring. The unused pad on the far side is widened
    # to the minimum metal1 area.
    rect metal1 $x [expr {$pad_y - 0.115}] $gate_x [expr {$pad_y + 0.115}]
    via via1 $gate_x $pad_y 0.26 0.32 0.32
    lappend columns($gate_x) [list $row $gate $pad_y]
    set far_y [expr {2 * $y - $pad_y}]
    rect metal1 [expr {$x - 0.2}] [expr {$far_y - 0.115}] [expr {$x + 0.2}] [expr {$far_y + 0.115}]

    # Source and drain
    foreach side {-1 1} net [list $left $right] column [list $col_left $col_right] {
        set strip_x [expr {$x + $side * $sd}]
        if {$net eq $body} {
            rect li $strip_x [expr {$y - 0.085}] [expr {$x + $side * ($ring_x + 0.17)}] [expr {$y + 0.085}]
        } else {
            set column_x [expr {$x + $column}]
            set inner    [expr {$strip_x - $side * 0.13}]
            rect metal1 $inner [expr {$y - 0.16}] [expr {$strip_x + $side * 0.16}] [expr {$y + 0.16}]
            rect metal2 $inner [expr {$y - 0.16}] $column_x [expr {$y + 0.16}]
            square via1 $strip_x $y 0.26
            lappend columns($column_x) [list $row $net $y]
        }
    }

    # Guard ring to its rail
    rect metal1 [expr {$x - 0.13}] $ring_in [expr {$x + 0.13}] $rail_y
    square mcon $x $ring_y 0.17
}

set index 0
foreach {n p} $slots {
    set x [expr {$x_first + $index * $slot_pitch}]
    draw_device $n $x 0 n $y_vss
    draw_device $p $x $y_p p $y_vdd
    incr index
}

# Columns into the channel; an n and a p terminal on one column share a net
foreach column_x [array names columns] {
    set ends [lsort -index 0 $columns($column_x)]
    set nets [lsort -unique [lmap end $ends {lindex $end 1}]]
    if {[llength $nets] != 1} {
        error "column at $column_x carries [join $nets {, }]"
    }
    set net [lindex $nets 0]
    set y_track $track_y($net)
    set ys [list $y_track]
    foreach end $ends {
        lappend ys [lindex $end 2]
    }
    rect metal2 [expr {$column_x - 0.13}] [expr {[tcl::mathfunc::min {*}$ys] - 0.13}] \
                [expr {$column_x + 0.13}] [expr {[tcl::mathfunc::max {*}$ys] + 0.14}]
    via via2 $column_x $y_track 0.28 0.37 0.37
    connect $net $column_x
}

#==============================================================================
# Rails
#==============================================================================
set x_left  [expr {$x_first - 1.6}]
set x_right [expr {$x_first + ($slot_count - 1) * $slot_pitch + 2.8}]
rect metal1 $x_left [expr {$y_vss - 0.25}] $x_right [expr {$y_vss + 0.25}]
rect metal1 $x_left [expr {$y_vdd - 0.25}] $x_right [expr {$y_vdd + 0.25}]

#==============================================================================
# Capacitors
#==============================================================================
# CCP, CRP, CRN, CCN from left to right, mirrored about x = 0, so the bottom
# plate contacts of each pair lie outside and their drops are symmetric.
proc cap_half {w} {
    return [expr {($w + 1.86) / 2.0}]
}

set cap_y0   [expr {$y_vdd + 0.25 + $cap_gap}]
set cr_half  [cap_half $cr_w]
set cc_half  [cap_half $cc_w]
set cr_x     [expr {$cap_gap / 2.0 + $cr_half}]
set cc_x     [expr {$cr_x + $cr_half + $cap_gap + $cc_half}]

proc draw_cap {name w l x y mirror top bottom} {
    place $name cap_mim_m3_1 [list w $w l $l] $x $y [expr {$mirror < 0 ? "h" : ""}]
    set half [cap_half $w]

    # Top plate drop from the middle of the plate
    set top_x [expr {$x + $mirror * (-$half + 0.2 + $w / 2.0)}]
    set top_y [expr {$y - $l / 2.0 + 0.195}]
    drop $top $top_x $top_y 0.6

    # Bottom plate drop from the contact strip
    set strip_x [expr {$x + $mirror * ($half - 0.26)}]
    set strip_y [expr {$y - $l / 2.0 - 0.14}]
    drop $bottom $strip_x $strip_y 0.48
}

proc drop {net x y width} {
    global track_y
    set half [expr {$width / 2.0}]
    rect metal4 [expr {$x - $half}] [expr {$track_y($net) - 0.25}] [expr {$x + $half}] [expr {$y + 0.1}]
    via via3 $x $track_y($net) 0.32 0.4 0.45
    connect $net $x
}

set cc_y [expr {$cap_y0 + $cc_l / 2.0 + 0.2}]
set cr_y [expr {$cap_y0 + $cr_l / 2.0 + 0.2}]
draw_cap XCCP $cc_w $cc_l [expr {-$cc_x}] $cc_y -1 CMC OUTP
draw_cap XCRP $cr_w $cr_l [expr {-$cr_x}] $cr_y -1 RCP RPP
draw_cap XCRN $cr_w $cr_l $cr_x           $cr_y  1 RCN RPN
draw_cap XCCN $cc_w $cc_l $cc_x           $cc_y  1 CMC OUTN

#==============================================================================
# Channel tracks
#==============================================================================
foreach net $tracks {
    set xs $reach($net)
    set y $track_y($net)
    set half [expr {$track_width / 2.0}]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - $half}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $half}]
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
        VDD     { set layer metal1; set x [expr {$x_left + 0.5}]; set y $y_vdd }
        VSS     { set layer metal1; set x [expr {$x_left + 0.5}]; set y $y_vss }
        default {
            set layer metal3
            set x [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.22}]
            set y $track_y($net)
        }
    }
    box [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
    port make $number
    incr number
}

#==============================================================================
# Output
#==============================================================================
select top cell
gds write vs_cmfb
quit -noprompt
