#------------------------------------------------------------------------------
# vs_ota.tcl  Folded-cascode OTA drawn from the kit's generators
#------------------------------------------------------------------------------
# Every source and drain strip is carried down in metal1 to a metal2 bar of
# its net below the device, and every gate run rises to a bar above it. The
# bars end on metal3 trunks in one column on the right.

cellname rename (UNNAMED) vs_ota
load vs_ota
units microns
drc off

#==============================================================================
# Geometry of the kit's MOS generator
#==============================================================================
# Strip pitch is l + 0.29. With gate contacts on top only, the diffusion sits
# below the cell centre and the gate pad row above it, by these amounts.
array set diff_shift {n -0.155 p -0.18}
array set pad_rise   {n 0.275  p 0.32}

set level_pitch 0.9
set bar_half    0.2
set trunk_pitch 1.4
set trunk_half  0.3
set cell_gap    2.5

#==============================================================================
# Devices, one row a list, bottom to top
#==============================================================================
# Each entry: name model w l nf gates strips. A gate "d" is a dummy finger
# tied to its outer strip, so LVS drops it as shorted. Fingers sharing a
# drain strip belong to one device, so the p sources alternate in pairs over
# two rows of opposite order and the input pair is AABBBBAA.
proc repeat {count item} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {lappend result $item}
    return $result
}

set tail_strips {VSS}
for {set k 1} {$k <= 17} {incr k} {
    lappend tail_strips [expr {$k % 2 ? "VSS" : "TAIL"}]
}
lappend tail_strips VSS

proc source_strips {first second} {
    set strips {VDD VDD}
    for {set pair 1} {$pair <= 11} {incr pair} {
        lappend strips [expr {$pair % 2 ? $first : $second}] VDD
    }
    lappend strips VDD
    return $strips
}

set rows [list \
    [list VSS [list \
        [list XM0 nfet_01v8 7 2 18 [concat d [repeat 16 NB] d] $tail_strips]]] \
    [list VSS [list \
        [list XM12 nfet_01v8_lvt 4.88 0.5 10 \
            {d INP INP INN INN INN INN INP INP d} \
            {TAIL TAIL FN TAIL FP TAIL FP TAIL FN TAIL TAIL}]]] \
    [list VSS [list \
        [list XM910 nfet_01v8 5 2 8 [concat d [repeat 6 CMC] d] \
            {SN SN VSS SP VSS SN VSS SP SP}]]] \
    [list VSS [list \
        [list XM7A nfet_01v8 5 1 2 {NC NC} {SN OUTN SN}] \
        [list XM8A nfet_01v8 5 1 2 {NC NC} {SP OUTP SP}] \
        [list XM8B nfet_01v8 5 1 2 {NC NC} {SP OUTP SP}] \
        [list XM7B nfet_01v8 5 1 2 {NC NC} {SN OUTN SN}]]] \
    [list VSS [list \
        [list XMRA nfet_01v8_lvt 2 0.15 1 {RST} {OUTP VCM}] \
        [list XMRC nfet_01v8_lvt 2 0.15 1 {RST} {VCM OUTN}] \
        [list XMRI nfet_01v8 0.5 0.15 1 {RST} {RSTB VSS}]]] \
    [list VDD [list \
        [list XMRB pfet_01v8_lvt 4 0.35 1 {RSTB} {OUTP VCM}] \
        [list XMRD pfet_01v8_lvt 4 0.35 1 {RSTB} {VCM OUTN}] \
        [list XMRJ pfet_01v8 1 0.15 1 {RST} {RSTB VDD}]]] \
    [list VDD [list \
        [list XM5A pfet_01v8 10 1 4 [repeat 4 PC] {FN OUTN FN OUTN FN}] \
        [list XM6A pfet_01v8 10 1 4 [repeat 4 PC] {FP OUTP FP OUTP FP}] \
        [list XM6B pfet_01v8 10 1 4 [repeat 4 PC] {FP OUTP FP OUTP FP}] \
        [list XM5B pfet_01v8 10 1 4 [repeat 4 PC] {FN OUTN FN OUTN FN}]]] \
    [list VDD [list \
        [list XM34A pfet_01v8 10 2 24 [concat d [repeat 22 PB] d] [source_strips FN FP]]]] \
    [list VDD [list \
        [list XM34B pfet_01v8 10 2 24 [concat d [repeat 22 PB] d] [source_strips FP FN]]]] \
]

set trunks {VSS VDD TAIL FN FP SN SP OUTN OUTP NB CMC NC PC PB INP INN VCM RST RSTB}
set ports  {INP INN OUTP OUTN VCM RST CMC NB NC PB PC VDD VSS}

#==============================================================================
# Drawing helpers, all in microns
#==============================================================================
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1_at {x y} {rect via1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]}
proc via2_at {x y} {rect via2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]}

# Stub x values of the current row, keyed by side and net
proc add_stub {side net x} {
    global stubs
    lappend stubs($side,$net) $x
}

#==============================================================================
# Placement and local wiring
#==============================================================================
set row_base 0.0
set row_right 0.0
set trunk_y {}
set bars {}

foreach row $rows {
    lassign $row ring_net devices
    array unset stubs
    array set stubs {}

    # Nets below the row, ring net nearest
    set below_nets [list $ring_net]
    set above_nets {}
    foreach device $devices {
        foreach net [lindex $device 6] {
            if {[lsearch $below_nets $net] < 0} {lappend below_nets $net}
        }
        foreach net [lindex $device 5] {
            if {$net ne "d" && [lsearch $above_nets $net] < 0} {lappend above_nets $net}
        }
    }
    set cell_bottom [expr {$row_base + 0.9 + $level_pitch*[llength $below_nets]}]

    # Generate and place
    set x 0.0
    set cell_top $cell_bottom
    set placed {}
    foreach device $devices {
        lassign $device name model w l nf gates strips
        box ${x}um ${cell_bottom}um ${x}um ${cell_bottom}um
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf \
            topc 1 botc 0 viagl 100 viagr 100 viagt 0 viagb 0
        set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
        lassign $fixed fx1 fy1 fx2 fy2
        set half_width  $fx2
        set half_height $fy2
        set cx [expr {$x - $fx1}]
        set cy [expr {$cell_bottom - $fy1}]
        lappend placed [list $device $cx $cy $half_width $half_height]
        set x [expr {$cx + $half_width + $cell_gap}]
        if {$cy + $half_height > $cell_top} {set cell_top [expr {$cy + $half_height}]}
    }
    select clear
    if {$x > $row_right} {set row_right $x}

    # Level of each net
    array unset level
    set k 0
    foreach net $below_nets {
        set level($net,below) [expr {$cell_bottom - 0.9 - $level_pitch*$k}]
        incr k
    }
    set k 0
    foreach net $above_nets {
        set level($net,above) [expr {$cell_top + 0.9 + $level_pitch*$k}]
        incr k
    }

    foreach entry $placed {
        lassign $entry device cx cy half_width half_height
        lassign $device name model w l nf gates strips
        set type [string index $model 0]
        set pitch [expr {$l + 0.29}]
        set diff_bottom [expr {$cy + $diff_shift($type) - $w/2.0}]
        set pad_y [expr {$cy + $diff_shift($type) + $w/2.0 + $pad_rise($type)}]
        set pad_half [expr {max($l/2.0 - 0.02, 0.145)}]
        set ring_left [expr {$cx - $half_width}]
        set ring_right [expr {$cx + $half_width}]

        # Source and drain strips down to their bars
        for {set k 0} {$k <= $nf} {incr k} {
            set net [lindex $strips $k]
            set sx [expr {$cx + ($k - $nf/2.0)*$pitch}]
            set ly $level($net,below)
            rect metal1 [expr {$sx-0.115}] [expr {$ly-0.16}] [expr {$sx+0.115}] [expr {$diff_bottom+0.15}]
            via1_at $sx $ly
            add_stub below $net $sx
        }

        # Guard ring down to its bar from the left side
        set ly $level($ring_net,below)
        rect metal1 [expr {$ring_left-0.115}] [expr {$ly-0.16}] [expr {$ring_left+0.115}] $cy
        via1_at $ring_left $ly
        add_stub below $ring_net $ring_left

        # Gate runs up to their bars, dummies across to the ring
        set i 0
        while {$i < $nf} {
            set net [lindex $gates $i]
            set gx [expr {$cx + ($i + 0.5 - $nf/2.0)*$pitch}]
            if {$net eq "d"} {
                set ox [expr {$i == 0 ? $gx - $pitch/2.0 : $gx + $pitch/2.0}]
                set diff_top [expr {$pad_y - $pad_rise($type)}]
                rect metal1 [expr {$ox-0.115}] [expr {$diff_top-0.2}] [expr {$ox+0.115}] [expr {$pad_y+0.115}]
                if {$i == 0} {
                    rect metal1 [expr {$ox-0.115}] [expr {$pad_y-0.115}] [expr {$gx+$pad_half}] [expr {$pad_y+0.115}]
                } else {
                    rect metal1 [expr {$gx-$pad_half}] [expr {$pad_y-0.115}] [expr {$ox+0.115}] [expr {$pad_y+0.115}]
                }
                incr i
                continue
            }
            set j $i
            while {$j+1 < $nf && [lindex $gates [expr {$j+1}]] eq $net} {incr j}
            set gx2 [expr {$cx + ($j + 0.5 - $nf/2.0)*$pitch}]
            rect metal1 [expr {$gx-$pad_half}] [expr {$pad_y-0.115}] [expr {$gx2+$pad_half}] [expr {$pad_y+0.115}]
            set mx [expr {($gx+$gx2)/2.0}]
            set ly $level($net,above)
            rect metal1 [expr {$mx-0.15}] $pad_y [expr {$mx+0.15}] [expr {$ly+0.16}]
            via1_at $mx $ly
            add_stub above $net $mx
            set i [expr {$j+1}]
        }
    }

    # Bars of the row, kept for the trunks
    foreach key [array names stubs] {
        lassign [split $key ,] side net
        set xs [lsort -real $stubs($key)]
        lappend bars [list $net [lindex $xs 0] $level($net,$side)]
    }

    set row_base [expr {$cell_top + 0.9 + $level_pitch*[llength $above_nets] + 0.6}]
}

#==============================================================================
# Bars and trunks
#==============================================================================
set column [expr {$row_right + 1.0}]
set index 0
foreach net $trunks {
    set trunk_x($net) [expr {$column + $index*$trunk_pitch}]
    set trunk_low($net) 1e9
    set trunk_high($net) -1e9
    incr index
}

foreach bar $bars {
    lassign $bar net x1 y
    set tx $trunk_x($net)
    rect metal2 [expr {$x1-0.2}] [expr {$y-$bar_half}] [expr {$tx+0.3}] [expr {$y+$bar_half}]
    via2_at $tx $y
    if {$y < $trunk_low($net)} {set trunk_low($net) $y}
    if {$y > $trunk_high($net)} {set trunk_high($net) $y}
}

foreach net $trunks {
    set tx $trunk_x($net)
    set top [expr {max($trunk_high($net), $trunk_low($net) + 2.0)}]
    rect metal3 [expr {$tx-$trunk_half}] [expr {$trunk_low($net)-0.3}] [expr {$tx+$trunk_half}] [expr {$top+0.3}]
}

#==============================================================================
# Ports on the trunks
#==============================================================================
set index 1
foreach net $ports {
    set tx $trunk_x($net)
    set top [expr {max($trunk_high($net), $trunk_low($net) + 2.0) + 0.3}]
    box [expr {$tx-$trunk_half}]um [expr {$top-0.6}]um [expr {$tx+$trunk_half}]um ${top}um
    label $net c metal3
    port make $index
    incr index
}

select top cell
gds write vs_ota
quit -noprompt
