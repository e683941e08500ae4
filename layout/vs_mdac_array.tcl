#------------------------------------------------------------------------------
# vs_mdac_array.tcl  Drawn MDAC capacitor array and switches
#------------------------------------------------------------------------------
# Coordinates are in microns and are turned into Magic's internal units
# (5 nm) at the paint call.

units internal
snap internal

# Magic quits without writing on a script error, and make must not find the
# previous GDS then.
file delete -force vs_mdac_array.gds
load vs_mdac_array -silent

proc grid {value} { expr {int(round($value * 200.0))} }

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One generated cell per size, placed by its origin
array set generated {}
proc place {generator name x y args} {
    global generated
    set key [concat $generator $args]
    if {![info exists generated($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$generator tmp_$name {*}$args
        set generated($key) [instance list celldef tmp_$name]
        select cell tmp_$name
        delete
    }
    getcell $generated($key) child 0 0 parent [grid $x] [grid $y]
    identify $name
    select clear
}

#==============================================================================
# Devices
#==============================================================================
# name  generator  w  l  left strip  gate  right strip
set devices {
    XMTP   nfet_01v8_lvt 16   0.15 VCM   G1E  XP
    XMDP   nfet_01v8_lvt 8    0.15 XP    G1ED XP
    XMTN   nfet_01v8_lvt 16   0.15 XN    G1E  VCM
    XMDN   nfet_01v8_lvt 8    0.15 XN    G1ED XN

    XMFPN  nfet_01v8_lvt 4    0.15 OUTP  P2T  BPP4
    XMFPP  pfet_01v8_lvt 8    0.35 OUTP  P2B  BPP4
    XMFNN  nfet_01v8_lvt 4    0.15 OUTN  P2T  BPN4
    XMFNP  pfet_01v8_lvt 8    0.35 OUTN  P2B  BPN4

    XMP1CN nfet_01v8     1    0.3  VSS   P1   P1X
    XMP1CP pfet_01v8     3    0.15 VDD   P1   P1X
    XMP1DN nfet_01v8     3    0.15 VSS   P1X  P1D
    XMP1DP pfet_01v8     2    0.35 VDD   P1X  P1D
    XMP1AN nfet_01v8     2    0.3  VSS   P1D  P1B
    XMP1AP pfet_01v8     10   0.15 VDD   P1D  P1B
    XMP1AQ pfet_01v8     10   0.15 VDD   P1D  P1B
    XMP1BN nfet_01v8     8    0.15 VSS   P1B  P1T
    XMP1BP pfet_01v8     4    0.35 VDD   P1B  P1T
    XMEAN  nfet_01v8     0.5  0.15 VSS   P1E  P1EB
    XMEAP  pfet_01v8     1    0.15 VDD   P1E  P1EB
    XMEBN  nfet_01v8     2    0.15 VSS   P1EB G1E
    XMEBP  pfet_01v8     4    0.15 VDD   P1EB G1E
    XMECN  nfet_01v8     1    0.15 VSS   G1E  G1ED
    XMECP  pfet_01v8     2    0.15 VDD   G1E  G1ED
    XMP2AN nfet_01v8     0.5  0.15 VSS   P2   P2B
    XMP2AP pfet_01v8     1    0.15 VDD   P2   P2B
    XMP2BN nfet_01v8     0.5  0.15 VSS   P2B  P2T
    XMP2BP pfet_01v8     1    0.15 VDD   P2B  P2T
}

# Units: input TG in two nfet and three pfet fingers, and the DAC switches
# of units 1-3
foreach side {P N} vin {VINP VINN} {
    foreach unit {1 2 3 4} {
        foreach finger {A B} {
            lappend devices XMI$side${unit}N$finger nfet_01v8_lvt 16 0.15 $vin P1T BP$side$unit
        }
        foreach finger {A B C} {
            lappend devices XMI$side${unit}P$finger pfet_01v8_lvt 16 0.35 $vin P1B BP$side$unit
        }
    }
}
foreach unit {1 2 3} {
    lappend devices \
        XMU${unit}PP pfet_01v8     2 0.15 VREFP U${unit}B BPP$unit \
        XMU${unit}NN nfet_01v8     1 0.15 VREFN U${unit}T BPN$unit \
        XMD${unit}PN nfet_01v8     1 0.15 VREFN D${unit}T BPP$unit \
        XMD${unit}NP pfet_01v8     2 0.15 VREFP D${unit}B BPN$unit \
        XMM${unit}PN nfet_01v8_lvt 2 0.15 VCM   M${unit}T BPP$unit \
        XMM${unit}PP pfet_01v8_lvt 4 0.35 VCM   M${unit}B BPP$unit \
        XMM${unit}NN nfet_01v8_lvt 2 0.15 VCM   M${unit}T BPN$unit \
        XMM${unit}NP pfet_01v8_lvt 4 0.35 VCM   M${unit}B BPN$unit
    foreach input {UP DN MID} short {U D M} {
        lappend devices \
            XM$short${unit}AN nfet_01v8 0.42 0.15 VSS $input$unit  $short${unit}B \
            XM$short${unit}AP pfet_01v8 0.84 0.15 VDD $input$unit  $short${unit}B \
            XM$short${unit}BN nfet_01v8 0.42 0.15 VSS $short${unit}B $short${unit}T \
            XM$short${unit}BP pfet_01v8 0.84 0.15 VDD $short${unit}B $short${unit}T
    }
}
foreach {name generator w l left gate right} $devices {
    set device($name) [list $generator $w $l $left $gate $right]
}

#==============================================================================
# Floor plan, one slot a device
#==============================================================================
# Slot order left to right. A slice holds the switches of one bottom plate
# and starts with the slot of its plate's riser. The summing-node switches
# and their driver sit in the middle, the XP pair mirrored by the XN pair,
# so that the array is centred on them and G1E and G1ED stay short.
proc slice {side unit} {
    set plate BP$side$unit
    set input XMI$side$unit
    set slots [list riser:$plate ${input}NA ${input}PA tapstall \
                   ${input}NB ${input}PB ${input}PC]
    if {$unit == 4} {
        lappend slots XMF${side}N XMF${side}P
    } elseif {$side eq "P"} {
        lappend slots XMD${unit}PN XMU${unit}PP XMM${unit}PN XMM${unit}PP
    } else {
        lappend slots XMU${unit}NN XMD${unit}NP XMM${unit}NN XMM${unit}NP
    }
    concat $slots taps
}

# The P1 chain comes last, next to the spine, because its two inner nets
# reach the spine and each carried 100 fF of track from the far end.
set drivers {}
set count 0
foreach pair {P2A P2B U1A U1B D1A D1B M1A M1B
              U2A U2B D2A D2B M2A M2B U3A U3B D3A D3B M3A M3B} {
    lappend drivers XM${pair}N XM${pair}P
    if {[incr count] % 4 == 0} { lappend drivers taps }
}
lappend drivers XMP1CN XMP1CP XMP1DN XMP1DP XMP1AN XMP1AP tapstall \
    XMP1AQ XMP1BN XMP1BP

# The risers of the P1E chain sit between the two switch pairs, so that no
# edge of that chain runs past one summing-node riser and not the other.
# No two of them that switch together in opposite directions are
# neighbours, because that coupling slowed G1E. Each bottom-plate track
# passes both summing-node risers or only its own side's. Seven empty slots
# keep the first right-hand plate riser away from the XN riser; at one slot
# they were coupled by 1.4 fF.
set centre [concat {riser:XP XMTP XMDP ptaptall XMEAN XMEAP ntap
                    riser:P1EB riser:G1ED riser:P1E riser:G1E
                    XMEBN XMEBP XMECN XMECP ntap ptaptall XMDN XMTN riser:XN} \
                [lrepeat 7 gap]]
set order [concat [slice N 4] [slice P 1] [slice P 3] \
               $drivers taps spine $centre \
               [slice N 2] [slice P 2] [slice N 3] [slice N 1] [slice P 4]]

set pitch      1.6
set riserpitch 1.0
set trackpitch 0.8

#==============================================================================
# Pins and channels
#==============================================================================
# Channel C lies under the nfet row and takes its drains and sources, B lies
# between the rows (pfet drains and sources, nfet gates), A above the pfet
# row (pfet gates) and F under the array (bottom plates, VSS).
proc addpin {channel net x} {
    global pins nets
    lappend pins [list $channel $net $x]
    if {![info exists nets($channel,$net)]} { set nets($channel,$net) {} }
    lappend nets($channel,$net) $x
}
set pins {}
array set nets {}
array set riserx {}
set spineslots 46

set x 0.0
foreach item $order {
    if {$item eq "spine"} {
        set spinestart [expr {$x - $pitch / 2 + $riserpitch}]
        set x [expr {$x + $spineslots * $riserpitch}]
        continue
    }
    lappend placed [list $item $x]
    set x [expr {$x + $pitch}]
}

# The slots are shifted so that the XP riser, and with it the XP, XN, OUTP
# and OUTN ports, keep the places where the assembled core reads them
set xsumming 175.6
foreach entry $placed {
    lassign $entry item x
    if {$item eq "riser:XP"} { set shift [expr {$xsumming - $x}] }
}
set placed [lmap entry $placed {
    lassign $entry item x
    list $item [expr {$x + $shift}]
}]
set spinestart [expr {$spinestart + $shift}]

# Channel of each pin
foreach entry $placed {
    lassign $entry item x
    if {$item eq "gap"} { continue }
    if {[string match riser:* $item]} {
        set riserx([string range $item 6 end]) $x
        continue
    }
    if {$item in {ptap ptaptall taps tapstall}} { addpin C VSS $x }
    if {$item in {ntap taps tapstall}} { addpin B VDD $x }
    if {[string match *tap* $item]} { continue }
    lassign $device($item) generator w l left gate right
    set half [expr {$l / 2 + 0.385}]
    if {[string match n* $generator]} {
        addpin C $left  [expr {$x - $half}]
        addpin C $right [expr {$x + $half}]
        addpin B $gate  $x
    } else {
        addpin B $left  [expr {$x - $half}]
        addpin B $right [expr {$x + $half}]
        addpin A $gate  $x
    }
}

# Bottom plates and VSS in channel F, one track each
foreach plate {BPN4 BPP1 BPP3 BPN2 BPP2 BPN3 BPN1 BPP4} {
    addpin F $plate $riserx($plate)
}

# OUTP passes both summing-node risers in channel B on its way to unit 4 of
# the P side. The OUTN track there runs on past both as well, so that each
# summing node sees the two outputs alike.
lappend nets(B,OUTN) [expr {$riserx(XN) + 2.0}]

# Track index per channel; bottom plates, and the two summing nodes, share
# one track in the channels where each keeps to its own slice.
proc trackkey {channel net} {
    if {$channel ne "F" && [string match BP* $net]} { return BP }
    if {$net eq "XP" || $net eq "XN"} { return X }
    return $net
}
array set track {}
array set tracks {A 0 B 0 C 0 F 0}

# The outputs take the lowest tracks of channel C, so that the summing-node
# stubs, which come down to a higher one, cross neither. On the top track
# OUTP was crossed by three XP and three XN stubs, 0.5 fF to each node.
foreach net {OUTP OUTN} {
    set track(C,$net) $tracks(C)
    incr tracks(C)
}
foreach pin $pins {
    lassign $pin channel net
    set key [trackkey $channel $net]
    if {![info exists track($channel,$key)]} {
        set track($channel,$key) $tracks($channel)
        incr tracks($channel)
    }
}
set track(F,VSS) $tracks(F)
incr tracks(F)

# Channel A counts downwards, so that the nets met last, those of the P1E
# chain in the middle, sit next to the pfet row and their risers stay short
foreach name [array names track A,*] {
    set track($name) [expr {$tracks(A) - 1 - $track($name)}]
}

# Nets that change channel get a riser in the spine
set channelsof {}
foreach name [array names nets] {
    lassign [split $name ,] channel net
    dict lappend channelsof $net $channel
}
set spinex $spinestart
foreach net [lsort [dict keys $channelsof]] {
    if {[info exists riserx($net)]} { continue }
    if {[llength [dict get $channelsof $net]] > 1 || $net eq "VSS"} {
        set riserx($net) $spinex
        set spinex [expr {$spinex + $riserpitch}]
    }
}
set spinecount [expr {round(($spinex - $spinestart) / $riserpitch)}]
if {$spinecount > $spineslots - 2} {
    error "$spinecount risers do not fit the spine of $spineslots"
}

#==============================================================================
# Heights
#==============================================================================
proc tallest {kind} {
    global order device
    set most 0
    foreach item $order {
        if {![info exists device($item)]} { continue }
        lassign $device($item) generator w
        if {[string match $kind* $generator] && $w > $most} { set most $w }
    }
    return $most
}
set ychannel(C) 0.0
set ynrow   [expr {($tracks(C) - 1) * $trackpitch + 1.0}]
set ychannel(B) [expr {$ynrow + [tallest n] + 1.4}]
set yprow   [expr {$ychannel(B) + ($tracks(B) - 1) * $trackpitch + 1.0}]
set ychannel(A) [expr {$yprow + [tallest p] + 1.5}]
set ychannel(F) [expr {$ychannel(A) + ($tracks(A) - 1) * $trackpitch + 1.2}]
set yftop   [expr {$ychannel(F) + ($tracks(F) - 1) * $trackpitch}]

proc tracky {channel net} {
    global ychannel track trackpitch
    expr {$ychannel($channel) + $track($channel,[trackkey $channel $net]) * $trackpitch}
}

#==============================================================================
# Device rows
#==============================================================================
proc via12 {x y} {
    square via1 $x $y 0.13
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
}

proc stub {x yfrom channel net} {
    set y [tracky $channel $net]
    if {$y < $yfrom} {
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.185}] [expr {$x + 0.15}] $yfrom
    } else {
        rect metal2 [expr {$x - 0.15}] $yfrom [expr {$x + 0.15}] [expr {$y + 0.185}]
    }
    square via2 $x $y 0.14
}

proc tap {kind x ybase channel net {height 0.5}} {
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set ytop [expr {$ybase + $height}]
    rect $diff [expr {$x - 0.25}] $ybase [expr {$x + 0.25}] $ytop
    rect ${diff}cont [expr {$x - 0.085}] [expr {$ybase + 0.165}] [expr {$x + 0.085}] [expr {$ytop - 0.165}]
    rect locali [expr {$x - 0.17}] [expr {$ybase + 0.045}] [expr {$x + 0.17}] [expr {$ytop - 0.045}]
    square viali $x [expr {$ybase + 0.25}] 0.085
    rect metal1 [expr {$x - 0.16}] [expr {$ybase - 0.6}] [expr {$x + 0.16}] [expr {$ybase + 0.4}]
    via12 $x [expr {$ybase - 0.42}]
    stub $x [expr {$ybase - 0.42}] $channel $net
}

set nwellx {}
foreach entry $placed {
    lassign $entry item x
    if {$item eq "ptap"} { tap p $x $ynrow C VSS; continue }
    # A 16 um device needs a tap within 15 um of all its diffusion (LU.2)
    if {$item eq "ptaptall"} { tap p $x $ynrow C VSS [tallest n]; continue }
    if {$item eq "ntap"} { tap n $x $yprow B VDD; lappend nwellx $x; continue }
    # A slot of taps holds one in each row
    if {$item eq "taps"} {
        tap p $x $ynrow C VSS
        tap n $x $yprow B VDD
        lappend nwellx $x
        continue
    }
    if {$item eq "tapstall"} {
        tap p $x $ynrow C VSS [tallest n]
        tap n $x $yprow B VDD [tallest p]
        lappend nwellx $x
        continue
    }
    if {![info exists device($item)]} { continue }
    lassign $device($item) generator w l left gate right

    # Bottom of the diffusion on the row base. The generator centres the
    # device with its gate contact, which puts the diffusion 0.155 um (nfet)
    # or 0.18 um (pfet) below the origin.
    if {[string match n* $generator]} {
        set ybase $ynrow; set shift 0.155; set gap 0.16; set sd C; set gc B
    } else {
        set ybase $yprow; set shift 0.18; set gap 0.205; set sd B; set gc A
        lappend nwellx $x
    }
    place sky130_fd_pr__$generator $item $x [expr {$ybase + $w / 2.0 + $shift}] \
        w $w l $l nf 1 guard 0 botc 0
    set ytop [expr {$ybase + $w}]

    # Drain and source, through via1 under the device
    set inner [expr {$l / 2 + 0.03}]
    set half  [expr {$l / 2 + 0.385}]
    set yvia  [expr {$ybase - 0.42}]
    rect metal1 [expr {$x - $half - 0.16}] [expr {$ybase - 0.6}] [expr {$x - $inner}] [expr {$ybase + 0.05}]
    rect metal1 [expr {$x + $inner}] [expr {$ybase - 0.6}] [expr {$x + $half + 0.16}] [expr {$ybase + 0.05}]
    via12 [expr {$x - $half}] $yvia
    via12 [expr {$x + $half}] $yvia
    stub [expr {$x - $half}] $yvia $sd $left
    stub [expr {$x + $half}] $yvia $sd $right

    # Gate, through via1 on the top contact
    set ypad [expr {$ytop + $gap}]
    rect metal1 [expr {$x - 0.145}] $ypad [expr {$x + 0.145}] [expr {$ypad + 0.4}]
    via12 $x [expr {$ypad + 0.2}]
    stub $x [expr {$ypad + 0.2}] $gc $gate
}

# One well over the pfet row. It reaches over the gate contacts of the
# tallest pfets, whose own wells stand 1.6 um apart in the input switches.
rect nwell [expr {[tcl::mathfunc::min {*}$nwellx] - 1.0}] [expr {$yprow - 0.4}] \
    [expr {[tcl::mathfunc::max {*}$nwellx] + 1.0}] [expr {$yprow + [tallest p] + 1.0}]

#==============================================================================
# Tracks and risers
#==============================================================================
set yrisertop {}
foreach name [array names nets] {
    lassign [split $name ,] channel net
    set xs $nets($name)
    if {[info exists riserx($net)]} { lappend xs $riserx($net) }
    set y [tracky $channel $net]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.2}]
    if {[info exists riserx($net)]} {
        square via3 $riserx($net) $y 0.16
        dict lappend risery $net $y
    }
}
foreach net [dict keys $risery] {
    set ys [dict get $risery $net]
    set low  [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    set riserspan($net) [list $low $high]
}

#==============================================================================
# Capacitor array
#==============================================================================
# Six by four units at 18 by 18 um; the middle two rows of the middle four
# columns are active, the ring around them is dummies with both plates on
# VSS. Common centroid: top row P1 N2 N3 P4, bottom row N4 P3 P2 N1.
set colpitch 18.0
set rowpitch 18.0
set xcentre  [expr {($riserx(XP) + $riserx(XN)) / 2.0}]
set yjog     [expr {$yftop + 3.8}]
set yrow0    [expr {$yjog + 0.8 + 2.0 + 6.25}]
proc colx {j} { global xcentre colpitch; expr {$xcentre + ($j - 2.5) * $colpitch} }
proc rowy {i} { global yrow0 rowpitch; expr {$yrow0 + $i * $rowpitch} }

set units {2,1 P1 2,2 N2 2,3 N3 2,4 P4 1,1 N4 1,2 P3 1,3 P2 1,4 N1}
for {set i 0} {$i < 4} {incr i} {
    for {set j 0} {$j < 6} {incr j} {
        set x [colx $j]
        set y [rowy $i]
        if {[dict exists $units $i,$j]} {
            set unit [dict get $units $i,$j]
            place sky130_fd_pr__cap_mim_m3_1 XC$unit $x $y w 12.1 l 12.1
        } else {
            place sky130_fd_pr__cap_mim_m3_1 XD${i}_$j $x $y w 12.1 l 12.1
            # Dummy: top plate onto the bottom-plate strip
            rect metal4 [expr {$x + 5.0}] [expr {$y - 1.0}] [expr {$x + 6.6}] [expr {$y + 1.0}]
        }
    }
}

# Dummy ring: metal3 along the top row and the side columns, metal4 along
# the bottom row, which the bottom-plate lines cross on metal3
for {set j 0} {$j < 5} {incr j} {
    set x [colx $j]
    rect metal3 [expr {$x + 6.9}] [expr {[rowy 3] - 1.0}] [expr {$x + $colpitch - 6.9}] [expr {[rowy 3] + 1.0}]
    rect metal4 [expr {$x + 6.5}] [expr {[rowy 0] - 1.0}] [expr {$x + $colpitch - 6.0}] [expr {[rowy 0] + 1.0}]
}
for {set i 0} {$i < 3} {incr i} {
    foreach j {0 5} {
        set x [colx $j]
        set y [rowy $i]
        rect metal3 [expr {$x - 1.0}] [expr {$y + 6.2}] [expr {$x + 1.0}] [expr {$y + $rowpitch - 6.2}]
    }
}

# VSS from the top track of channel F into the corner dummy
set x0 [colx 0]
set yvss [tracky F VSS]
rect metal3 [expr {$x0 - 1.0}] [expr {$yvss - 0.2}] [expr {$x0 + 1.0}] [expr {[rowy 0] - 6.0}]
rect metal3 [expr {$x0 - 0.25}] [expr {$yvss - 0.2}] [expr {$riserx(VSS) + 0.25}] [expr {$yvss + 0.2}]
square via3 $riserx(VSS) $yvss 0.16
lassign $riserspan(VSS) low high
set riserspan(VSS) [list $low [expr {$yvss + 0.2}]]

# A VSS roof on metal4 covers every column gap, from the jog shield up to the
# top row, and so lies between the bottom-plate lines and the summing-node
# metal5 that crosses them. Its edge also screens the lines from the next
# column's top plates. It is more than 3 um wide, so it keeps 0.4 um from
# other metal4 (m4.5ab).
for {set j 0} {$j < 5} {incr j} {
    set x [colx $j]
    rect metal4 [expr {$x + 7.36}] [expr {$yjog - 1.0}] [expr {$x + 10.8}] [expr {[rowy 3] + 1.0}]
    square via3 [expr {$x + 10.6}] [rowy 3] 0.16
}

# Bottom plates down the column gaps: the lower unit on the inner line, the
# upper unit on the outer one. The lines stay on metal3 until they have
# passed the summing-node metal5; on metal4 each crossing added about 0.3 fF
# to one unit, and the units cross different numbers of them.
# The inner line runs on up to the upper unit, so that both lines of a gap
# pass under the same summing-node lines. Under the roof a crossing still
# couples a few hundredths of a fF, and before this the units of the upper
# row had two crossings more.
# The two lines of a gap beside a summing-node riser step 6 um away from it
# before they turn down to metal4, because at 2 um the riser took about
# 0.02 fF more from them than from the others. The line that steps across
# the other's place does so lower, under the other's step.
set xmiddle [expr {($riserx(XP) + $riserx(XN)) / 2.0}]
foreach {place unit} $units {
    lassign [split $place ,] i j
    set x [colx $j]
    set y [rowy $i]
    set line [expr {$i == 1 ? $x + 8.7 : $x + 9.4}]
    set ytop [expr {$i == 1 ? [rowy 2] - 0.9 : $y + 0.3}]
    set plate BP[string index $unit 0][string index $unit 1]
    set yf [tracky F $plate]
    set ydown [expr {$yftop + 0.8}]
    set down $line
    if {min(abs($line - $riserx(XP)), abs($line - $riserx(XN))) < 5.0} {
        set outward [expr {$line > $xmiddle ? 1 : -1}]
        set down [expr {$line + 6.0 * $outward}]
        set trailing [expr {($outward > 0) == ($i == 1)}]
        if {!$trailing} { set ydown [expr {$yftop + 1.5}] }
    }
    rect metal3 [expr {$x + 6.9}] [expr {$y - 0.3}] [expr {$line + 0.2}] [expr {$y + 0.3}]
    rect metal3 [expr {$line - 0.2}] [expr {$ydown - 0.2}] [expr {$line + 0.2}] $ytop
    rect metal3 [expr {min($line, $down) - 0.2}] [expr {$ydown - 0.2}] \
        [expr {max($line, $down) + 0.2}] [expr {$ydown + 0.2}]
    square via3 $down $ydown 0.16
    rect metal4 [expr {$down - 0.2}] [expr {$yf - 0.2}] [expr {$down + 0.2}] [expr {$ydown + 0.2}]
    square via3 $down $yf 0.16
    # A riser that climbs past this line's track in channel F must clear it
    foreach net [array names riserx] {
        if {$net in {XP XN VSS}} {
            set top $tracks(F)
        } elseif {[string match BP* $net] && $net ne $plate} {
            set top $track(F,$net)
        } else {
            continue
        }
        set clear [expr {$net in {XP XN} ? 2.1 : 1.2}]
        if {$top > $track(F,$plate) && abs($riserx($net) - $down) < $clear} {
            error "riser of $net at $riserx($net) meets the $plate line at $down"
        }
    }
    set xs [list $down $riserx($plate)]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$yf - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$yf + 0.2}]
}

# Summing nodes on metal5: each row has an XP line above its units and an
# XN line below; XP joins on the left, XN on the right, and the two routes
# are the same turned by 180 degrees. The trunks run over the dummy columns,
# clear of the bottom-plate lines, down to one jog each.
# Magic keeps via4 off the top-plate contact, so each unit has a metal4 tab
# into the row gap, upwards for XP and downwards for XN.
set offset 7.1
proc m5line {x1 x2 y} { rect metal5 $x1 [expr {$y - 0.8}] $x2 [expr {$y + 0.8}] }
set xptrunk [colx 0]
set xntrunk [colx 5]
foreach {place unit} $units {
    lassign [split $place ,] i j
    set x [expr {[colx $j] - 0.73}]
    set sign [expr {[string index $unit 0] eq "P" ? 1 : -1}]
    set y [expr {[rowy $i] + $sign * $offset}]
    set edge [expr {[rowy $i] + $sign * 5.8}]
    set end  [expr {[rowy $i] + $sign * 7.8}]
    rect metal4 [expr {$x - 0.7}] [expr {min($edge, $end)}] [expr {$x + 0.7}] [expr {max($edge, $end)}]
    square via4 $x $y 0.59
}
# Every line spans all four active columns, so that each unit has an XP
# line along its top edge and an XN line along its bottom edge
foreach row {1 2} {
    m5line [expr {$xptrunk - 0.8}] [expr {$xntrunk - 2.5}] [expr {[rowy $row] + $offset}]
    m5line [expr {$xptrunk + 2.5}] [expr {$xntrunk + 0.8}] [expr {[rowy $row] - $offset}]
}
# Each summing node stays on metal5 from its jog down across channel F and
# only then drops to its metal4 riser. A VSS shield on metal4 runs under the
# jog and down under that stretch, so that the bottom-plate lines that pass
# under the jog and the channel F tracks that cross the riser see VSS
# instead. Unshielded, with the riser on metal4 through channel F, the jog
# and the riser gave the units whose lines passed them up to 0.5 fF more
# than the others.
set yvia4 [expr {$ychannel(F) - 1.6}]
foreach trunk [list $xptrunk $xntrunk] riser [list $riserx(XP) $riserx(XN)] net {XP XN} {
    rect metal5 [expr {$trunk - 0.8}] [expr {$yjog - 0.8}] [expr {$trunk + 0.8}] [expr {[rowy 2] + $offset + 0.8}]
    rect metal5 [expr {min($trunk, $riser) - 0.8}] [expr {$yjog - 0.8}] \
        [expr {max($trunk, $riser) + 0.8}] [expr {$yjog + 0.8}]
    rect metal5 [expr {$riser - 0.8}] [expr {$yvia4 - 0.8}] [expr {$riser + 0.8}] [expr {$yjog + 0.8}]
    square via4 $riser $yvia4 0.59
    rect metal4 [expr {$riser - 0.65}] [expr {$yvia4 - 0.65}] [expr {$riser + 0.65}] [expr {$yvia4 + 0.65}]

    rect metal4 [expr {min($trunk, $riser) - 1.2}] [expr {$yjog - 1.0}] \
        [expr {max($trunk, $riser) + 1.2}] [expr {$yjog + 1.0}]
    rect metal4 [expr {$riser - 1.2}] [expr {$ychannel(F) - 0.5}] [expr {$riser + 1.2}] [expr {$yjog + 1.0}]

    lassign $riserspan($net) low high
    set riserspan($net) [list $low $yvia4]
}

# Risers
foreach net [array names riserspan] {
    lassign $riserspan($net) low high
    rect metal4 [expr {$riserx($net) - 0.2}] $low [expr {$riserx($net) + 0.2}] $high
}

#==============================================================================
# Ports
#==============================================================================
set ports {VINP VINN VCM VREFP VREFN XP XN OUTP OUTN P1 P1E P2
           UP1 DN1 MID1 UP2 DN2 MID2 UP3 DN3 MID3 VDD VSS}
set index 0
foreach net $ports {
    incr index
    if {[info exists riserspan($net)]} {
        lassign $riserspan($net) low high
        set x $riserx($net)
        rect metal4 [expr {$x - 0.2}] $low [expr {$x + 0.2}] [expr {$low + 0.4}]
        label $net c metal4
    } else {
        set channel [lindex [dict get $channelsof $net] 0]
        set y [tracky $channel $net]
        set x [lindex $nets($channel,$net) 0]
        box [grid [expr {$x - 0.2}]] [grid [expr {$y - 0.2}]] [grid [expr {$x + 0.2}]] [grid [expr {$y + 0.2}]]
        label $net c metal3
    }
    port make $index
}

select top cell
puts "vs_mdac_array: [box values]"
gds write vs_mdac_array
quit -noprompt
