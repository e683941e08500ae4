#------------------------------------------------------------------------------
# vs_mdac.tcl  MDAC core assembled from the three drawn blocks
#------------------------------------------------------------------------------
# Coordinates are in microns and are turned into Magic's internal units
# (5 nm) at the paint call. The blocks are read from the GDS that their own
# scripts wrote into this folder, and every pin is found by its label.

units internal
snap internal
drc off

# Magic quits without writing on a script error, and make must not find the
# previous GDS then.
file delete -force vs_mdac.gds
foreach block {vs_mdac_array vs_ota vs_cmfb} {
    gds read $block.gds
}

proc grid {value} { expr {int(round($value * 200.0))} }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

#==============================================================================
# Pins of the blocks
#==============================================================================
# Each label gives its centre and the layer to join it on, in the block's
# own microns
proc read_block {cell names} {
    global bbox pin
    load $cell
    select top cell
    set bbox($cell) [lmap value [box values] {expr {$value / 200.0}}]
    foreach name $names {
        box 1 1 1 1
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        if {$x1 == 1 && $y1 == 1 && $x2 == 1 && $y2 == 1} {
            error "$cell has no label $name"
        }
        select clear
        select area label
        set layer [setlabel layer]

        # Metal4 of the block's own over the pin takes the column directly
        set xc [expr {($x1 + $x2) / 2}]
        set yc [expr {($y1 + $y2) / 2}]
        box [expr {$xc - 2}] [expr {$yc - 2}] [expr {$xc + 2}] [expr {$yc + 2}]
        select clear
        select area metal4
        if {"metal4" in [lindex [what -list] 0]} { set layer metal4 }
        select clear
        set pin($cell,$name) [list [expr {$xc / 200.0}] [expr {$yc / 200.0}] $layer]
    }
}

read_block vs_mdac_array {VINP VINN VCM VREFP VREFN XP XN OUTP OUTN P1 P1E P2
                          UP1 DN1 MID1 UP2 DN2 MID2 UP3 DN3 MID3 VDD VSS}
read_block vs_ota        {INP INN OUTP OUTN VCM RST CMC NB NC PB PC VDD VSS}
read_block vs_cmfb       {OUTP OUTN VCM NREF CMC P1 P2 PDS VDD VSS}

#==============================================================================
# Floor plan
#==============================================================================
# The array sits on its own origin. The OTA is turned by 180 degrees under
# it, so that its input trunks face the array and lie on the axis between
# XP and XN; XP drives INN, and the turn puts INN on the XP side. The CMFB,
# turned alike so that its transistor rows face the channel, sits to the
# left of the OTA.
set axis    [expr {([lindex $pin(vs_mdac_array,XP) 0] + [lindex $pin(vs_mdac_array,XN) 0]) / 2.0}]
set ylegs   [expr {[lindex $bbox(vs_mdac_array) 1] - 1.4}]
set pitch   0.8
set shield  0.7
set gap     3.0

# Channel tracks, top down, under the summing legs and their lower shield.
# P2 lies above P1, because the array's P2 column comes down beside the
# CMFB's P1 column.
set order   {VSS VCM CMC OUTP OUTN VDD P2 P1}
array set width {VSS 1.6 VDD 1.6}
set y [expr {$ylegs - $shield - 0.2 - 0.5}]
foreach net $order {
    set w [expr {[info exists width($net)] ? $width($net) : 0.4}]
    set y [expr {$y - $w / 2.0}]
    set tracky($net) $y
    set y [expr {$y - $w / 2.0 - ($pitch - 0.4)}]
}
set ybottom [expr {$y - 0.6}]

set inota [expr {([lindex $pin(vs_ota,INP) 0] + [lindex $pin(vs_ota,INN) 0]) / 2.0}]
lassign $bbox(vs_ota) ox1 oy1 ox2 oy2
set origin(vs_ota) [list [expr {$axis + $inota}] [expr {$ybottom + $oy1}]]
lassign $bbox(vs_cmfb) cx1 cy1 cx2 cy2
set otaleft [expr {[lindex $origin(vs_ota) 0] - $ox2}]
set origin(vs_cmfb) [list [expr {$otaleft - $gap + $cx1}] [expr {$ybottom + $cy1}]]
set origin(vs_mdac_array) {0 0}

proc at {cell name} {
    global pin origin
    lassign $pin($cell,$name) x y
    lassign $origin($cell) x0 y0
    if {$cell eq "vs_mdac_array"} {
        return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
    }
    return [list [expr {$x0 - $x}] [expr {$y0 - $y}]]
}

load vs_mdac -silent
box 0 0 0 0
getcell vs_mdac_array child 0 0 parent 0 0
identify xarray
foreach cell {vs_ota vs_cmfb} name {xota xcmfb} {
    lassign $origin($cell) x0 y0
    box 0 0 0 0
    getcell $cell 180 child 0 0 parent [grid $x0] [grid $y0]
    identify $name
}
select clear

#==============================================================================
# Contacts
#==============================================================================
# Cuts are painted after all metal, which would otherwise cover them. A lone
# metal3 pad is 0.5 um square to meet the minimum area.
set cuts {}
proc cut {layer x y half} {
    global cuts
    lappend cuts [list $layer $x $y $half]
}

proc via2 {x y} {
    square metal2 $x $y 0.185
    square metal3 $x $y 0.25
    cut via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.2
    square metal4 $x $y 0.2
    cut via3 $x $y 0.16
}

# From a block's pin up to metal4
proc lift {x y layer} {
    switch $layer {
        metal4 {}
        metal3 { via3 $x $y }
        metal1 {
            square metal1 $x $y 0.16
            cut via1 $x $y 0.13
            via2 $x $y
            via3 $x $y
        }
        default { error "no lift from $layer" }
    }
}

#==============================================================================
# Columns and tracks
#==============================================================================
# Every vertical run is metal4 and every channel track metal2. Columns are
# kept, so that two nets never share a place. They are 0.3 um wide, because
# the CMFB's CMC and P2 pins lie 0.69 um apart.
set columns {}
proc column {net x y1 y2 {width 0.3}} {
    global columns
    set half [expr {$width / 2.0}]
    rect metal4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    lappend columns [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

# A block pin joined to its track: lifted to metal4, run to the track,
# and taken down to metal2
array set reach {}
proc tie {cell name net} {
    global pin tracky reach
    lassign [at $cell $name] x y
    lift $x $y [lindex $pin($cell,$name) 2]
    set yt $tracky($net)
    column $net $x $y $yt
    via3 $x $yt
    via2 $x $yt
    lappend reach($net) $x
}

# Block pins on each net, from the schematic
set links {
    VSS  {vs_mdac_array VSS vs_ota VSS}
    VCM  {vs_mdac_array VCM vs_ota VCM vs_cmfb VCM}
    CMC  {vs_ota CMC vs_cmfb CMC}
    OUTP {vs_mdac_array OUTP vs_ota OUTP vs_cmfb OUTP}
    OUTN {vs_mdac_array OUTN vs_ota OUTN vs_cmfb OUTN}
    VDD  {vs_mdac_array VDD vs_ota VDD}
    P2   {vs_mdac_array P2 vs_cmfb P2}
    P1   {vs_mdac_array P1 vs_cmfb P1}
}
foreach {net ends} $links {
    foreach {cell name} $ends {
        tie $cell $name $net
    }
}

# The CMFB's rails have their labels one above the other. VSS, the nearer
# rail, is taken at its label, and VDD 12 um along its rail, clear of the VSS
# column and of the CMFB's own pins.
lassign [at vs_cmfb VSS] x y
lift $x $y metal1
column VSS $x $y $tracky(VSS)
via3 $x $tracky(VSS)
via2 $x $tracky(VSS)
lappend reach(VSS) $x

lassign [at vs_cmfb VDD] x y
set x [expr {$x - 12.0}]
lift $x $y metal1
column VDD $x $y $tracky(VDD)
via3 $x $tracky(VDD)
via2 $x $tracky(VDD)
lappend reach(VDD) $x

#==============================================================================
# Summing nodes
#==============================================================================
# Each node drops from the array on metal4, runs to the axis on metal3 and
# drops again onto its OTA input, the XP route the mirror of the XN route.
# VSS runs beside both on every level: metal3 above and below the legs,
# metal4 beside the drops. The channel tracks pass under the OTA drops on
# metal2 below a VSS metal3 plate, so every track that crosses one summing
# route crosses the other the same way and neither sees it.
set ylow [expr {$ylegs - $shield}]
set yhigh [expr {$ylegs + $shield}]
set drops {}
foreach net {XP XN} input {INN INP} side {-1 1} {
    lassign [at vs_mdac_array $net] xa ya
    lassign [at vs_ota $input] xo yo
    lift $xo $yo [lindex $pin(vs_ota,$input) 2]
    column $net $xa $ya $ylegs 0.4
    via3 $xa $ylegs
    rect metal3 [expr {min($xa, $xo) - 0.2}] [expr {$ylegs - 0.2}] \
                [expr {max($xa, $xo) + 0.2}] [expr {$ylegs + 0.2}]
    via3 $xo $ylegs
    column $net $xo $ylegs $yo 0.4
    lappend drops $xo

    # Shields: metal3 above and below the leg and across its outer end,
    # metal4 outside the OTA drop
    set outer  [expr {$xa + $side * $shield}]
    set beyond [expr {$xo + $side * $shield}]
    foreach y [list $ylow $yhigh] {
        rect metal3 [expr {min($outer, $axis) - 0.2}] [expr {$y - 0.2}] \
                    [expr {max($outer, $axis) + 0.2}] [expr {$y + 0.2}]
    }
    rect metal3 [expr {$outer - 0.2}] $ylow [expr {$outer + 0.2}] $yhigh
    column VSS $beyond $ylow $yo 0.4
    via3 $beyond $ylow
}

# Plate under the two OTA drops, from the lower shield to under the lowest
# track that crosses them, tied to the VSS track. It is kept under 3 um wide,
# so that the wide-metal spacing does not apply.
set left  [expr {[tcl::mathfunc::min {*}$drops] - 0.45}]
set right [expr {[tcl::mathfunc::max {*}$drops] + 0.45}]
set yplate $ylow
foreach net $order {
    if {[tcl::mathfunc::min {*}$reach($net)] < $left && [tcl::mathfunc::max {*}$reach($net)] > $right} {
        set w [expr {[info exists width($net)] ? $width($net) : 0.4}]
        set yplate [expr {min($yplate, $tracky($net) - $w / 2.0 - 0.4)}]
    }
}
rect metal3 $left $yplate $right $ylow
via2 $axis $tracky(VSS)
lappend reach(VSS) $axis

#==============================================================================
# Tracks
#==============================================================================
foreach net $order {
    set w [expr {[info exists width($net)] ? $width($net) : 0.4}]
    set y $tracky($net)
    rect metal2 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.2}] [expr {$y - $w / 2.0}] \
                [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.2}] [expr {$y + $w / 2.0}]
}

foreach item $cuts {
    square {*}$item
}

# No two nets may share a column place
foreach a $columns {
    lassign $a net1 x1 low1 high1
    foreach b $columns {
        lassign $b net2 x2 low2 high2
        if {$net1 eq $net2} { continue }
        if {abs($x1 - $x2) < 0.649 && $low1 < $high2 + 0.5 && $low2 < $high1 + 0.5} {
            error "$net1 column at $x1 meets $net2 column at $x2"
        }
    }
}

#==============================================================================
# Labels and ports
#==============================================================================
# A net that the channel joins is labelled on its track, every other on a
# patch over its block's own pin. XP, XN and CMC are labelled so that the
# extracted netlist keeps their names.
proc mark {net x y layer} {
    box [grid [expr {$x - 0.15}]] [grid [expr {$y - 0.15}]] [grid [expr {$x + 0.15}]] [grid [expr {$y + 0.15}]]
    paint $layer
    label $net c $layer
}

set owners {
    VINP vs_mdac_array VINN vs_mdac_array VREFP vs_mdac_array VREFN vs_mdac_array
    P1E vs_mdac_array RST vs_ota PDS vs_cmfb
    UP1 vs_mdac_array DN1 vs_mdac_array MID1 vs_mdac_array
    UP2 vs_mdac_array DN2 vs_mdac_array MID2 vs_mdac_array
    UP3 vs_mdac_array DN3 vs_mdac_array MID3 vs_mdac_array
    NREF vs_cmfb NB vs_ota NC vs_ota PB vs_ota PC vs_ota
}
set ports {VINP VINN VCM VREFP VREFN OUTP OUTN P1 P1E P2 RST PDS
           UP1 DN1 MID1 UP2 DN2 MID2 UP3 DN3 MID3 NREF NB NC PB PC VDD VSS}
set index 0
foreach net $ports {
    incr index
    if {[dict exists $owners $net]} {
        set cell [dict get $owners $net]
        lassign [at $cell $net] x y
        mark $net $x $y [lindex $pin($cell,$net) 2]
    } else {
        mark $net [tcl::mathfunc::min {*}$reach($net)] $tracky($net) metal2
    }
    port make $index
}
foreach net {XP XN} {
    lassign [at vs_mdac_array $net] x y
    mark $net $x $ylegs metal4
}
mark CMC [tcl::mathfunc::min {*}$reach(CMC)] $tracky(CMC) metal2

select top cell
puts "vs_mdac: [lmap value [box values] {expr {$value / 200.0}}]"
gds write vs_mdac
quit -noprompt
