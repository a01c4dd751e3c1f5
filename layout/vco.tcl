# vco: the four-stage ring, its two half-buffer replicas, the opamp, the start-up and the band
# inverters, drawn in Magic with the kit's device generators.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/vco.tcl      (with VCO_OUT set to the folder for vco.gds and vco.mag)
#
# Every cell of the ring is a slice of the same height: rows of devices with a channel of
# horizontal Metal2 tracks above and below each row. A device's source and drain stripes run
# straight down (or up) in Metal1 to the track of their net, and its gate bar to the track of
# the gate's net. A net that lies in more than one channel is joined by a vertical Metal3 trunk
# at an x written beside the slice. The shared nets (vbn, en, band0, band1, vbp, band0_b,
# band1_b, the rails) run the full width of every slice at the same height, so slices that abut
# join them. Distances are in um.

set out [expr {[info exists env(VCO_OUT)] ? $env(VCO_OUT) : "build/layout"}]
file mkdir $out
cd $out
# start from no cells on disk, so that no cell of an earlier run is read back
foreach f [glob -nocomplain *.mag *.ext] { file delete $f }
drc off
snap internal
set DEVICES 0

# --- Drawing primitives -------------------------------------------------------------------

proc um {v} { return "[format %.3f $v]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# A via of one cut, centred at x y: the contact region is 0.2 um square, and the wires
# around it (0.26 um Metal1, 0.3 um Metal2 and Metal3) give its enclosure.
proc via {layer x y} {
    set h 0.1
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# Track width and pitch (Metal2, and Metal3 trunks). 0.3 um wide tracks at 0.6 um hold a via
# cut with its 0.05 um end cap and keep 0.3 um apart (M2.b is 0.21).
set TW 0.3
set TP 0.6

proc track {y x1 x2} {
    global TW
    rect metal2 $x1 [expr {$y-$TW/2}] $x2 [expr {$y+$TW/2}]
}

proc trunk {x y1 y2} {
    global TW
    set e [expr {max(0.2, 0.3 - abs($y1-$y2)/2)}]
    rect metal3 [expr {$x-$TW/2}] [expr {min($y1,$y2)-$e}] [expr {$x+$TW/2}] [expr {max($y1,$y2)+$e}]
}

# --- Devices -----------------------------------------------------------------------------

# Draw a MOSFET with the kit's generator, lower left at x y, gate contacts on the side named
# by gate (top or bottom). Returns a dict with the stripe x positions (stripe i even: the
# generator's drain, odd: its source), the stripes' y extent and the gate bar's height.
# A device narrower than 0.3 um and longer than 1 um has its gate contact drawn here, a
# single contact on a poly tab at the middle of the gate's end: the generator's contact row
# along so long a gate comes within 0.15 um of the narrow device's source and drain pads.
proc mos {name type w l nf x y gate} {
    set topc [expr {$gate eq "top"}]
    set own [expr {$w < 0.3 && $l > 1.0}]
    if {$own && !$topc} { set y [expr {$y + 0.5}] }
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf conn_gates 1 \
        topc [expr {$topc && !$own}] botc [expr {!$topc && !$own}] viasrc 0 viadrn 0 viagate 0
    # The generator names its cell from a hash of the parameters, and two of the replicas'
    # devices (4 um by 24 fingers and 3 um by 64) drew the same name, so the second replaced
    # the first. Every device gets a cell of its own name.
    set def [instance list celldef $name]
    cellname rename $def device[incr ::DEVICES]_$def
    select cell $name
    set bb [box values]
    select clear
    if {$nf == 1} { set d D; set s S } else { set d D0; set s S1 }
    goto $name/$d;  set xd [lindex [box values] 0]; set yd [lindex [box values] 1]
    goto $name/$s;  set xs [lindex [box values] 0]
    if {$own} {
        # the tab reaches from the diffusion's edge over the gate's end cap to the contact; it
        # is drawn with the wiring (gate_tab), once the device has its place
        lassign $bb bx0 by0 bx1 by1
        if {$topc} {
            set edge [expr {$yd + $w/2}]
            set yg [expr {$edge + 0.4}]
            set bb [list $bx0 $by0 $bx1 [expr {max($by1, $edge + 0.6)}]]
        } else {
            set edge [expr {$yd - $w/2}]
            set yg [expr {$edge - 0.4}]
            set bb [list $bx0 [expr {min($by0, $edge - 0.6)}] $bx1 $by1]
        }
    } else {
        goto $name/G;   set yg [lindex [box values] 1]
    }
    set pitch [expr {$xs - $xd}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$xd + $i*$pitch}] }
    set half [expr {$w/2.0 - 0.07}]
    set m [dict create bb $bb xs $xs ylo [expr {$yd-$half}] yhi [expr {$yd+$half}] \
               yg $yg gate $gate]
    if {$own} { dict set m edge $edge }
    return $m
}

# The gate contact of a device that mos left without one: a poly tab from the diffusion's
# edge past the gate's end cap, one contact and its Metal1 pad, at the gate's middle.
proc gate_tab {m} {
    set xs [dict get $m xs]
    set xc [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    set edge [dict get $m edge]
    set yg [dict get $m yg]
    rect poly [expr {$xc-0.25}] $edge [expr {$xc+0.25}] [expr {2*$yg - $edge + ($yg > $edge ? 0.2 : -0.2)}]
    rect pc [expr {$xc-0.08}] [expr {$yg-0.08}] [expr {$xc+0.08}] [expr {$yg+0.08}]
    rect metal1 [expr {$xc-0.13}] [expr {$yg-0.18}] [expr {$xc+0.13}] [expr {$yg+0.18}]
}

# Draw the kit's rppd resistor with its length along x, lower left at x y. Returns the same
# dict as mos, with the two heads as stripes 0 and 1 and no gate.
proc res {name w l x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::rppd $name w $w l $l guard 0 bar 0 vias 0
    select cell $name
    clockwise 90
    set bb [box values]
    move e [um [expr {$x - [lindex $bb 0]}]]
    move n [um [expr {$y - [lindex $bb 1]}]]
    set bb [box values]
    select clear
    set xs {}
    foreach t {R1 R2} { goto $name/$t; lappend xs [lindex [box values] 0]; set yt [lindex [box values] 1] }
    return [dict create bb $bb xs [lsort -real $xs] ylo $yt yhi $yt yg $yt gate none]
}

# A Metal1 line 0.26 um wide from y1 to a track at yt, with a Via1 on the track.
proc drop {x y1 yt} {
    set e [expr {$yt < $y1 ? -0.2 : 0.2}]
    rect metal1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] [expr {$yt+$e}]
    via via1 $x $yt
}

# --- The slice ---------------------------------------------------------------------------

# Rows and channels from the bottom, with the nets of each channel's tracks in order. The
# row below a channel reaches up to its lower tracks and the row above reaches down to its
# upper ones, so no two Metal1 drops meet; where both rows have a net, NET@ROW is the upper
# row's own track, joined to the other by the net's trunk. vss and vdd are the rails at
# the bottom and top; stripes on a rail net run to the rail in Metal1. The well's lower edge
# lies in the middle of the channel marked well.
set STACKS(ring) {
    {rail vss  1.0}
    {chan SDN  {source tbase tb0 tb1}}
    {row  N1   4.8 top GN SDN}
    {chan GN   {vbn en band0 band1 outp outn gn gp}}
    {row  N2   3.0 bottom GN MID}
    {chan MID  {source outp outn lb0 lb1 outp@P1 outn@P1} well}
    {row  P1   3.55 top GP MID}
    {chan GP   {vbp@P1 vbp band0_b band1_b}}
    {row  P2   3.8 bottom GP SDP}
    {chan SDP  {lb0 lb1 outp outn}}
    {rail vdd  1.0}
}

# The bias block: the opamp, the reference with its resistor, the start-up and the three
# inverters, in rows of their own under the same rails.
set STACKS(bias) {
    {rail vss  1.0}
    {row  BR   1.8 top - BSDN}
    {chan BSDN {bias_p reference_low mirror_n vbn startup en_b band0_b band1_b}}
    {row  BN1  3.0 top BGN BSDN}
    {chan BGN  {mirror_n en_b vbn en band0 band1 startup}}
    {row  BN2  1.8 bottom BGN BMID}
    {chan BMID {vdd vbn@BN2 mirror_n tail_p vbn} well}
    {row  BP1  4.8 top BGP BMID}
    {chan BGP  {replica vctrl bias_p en en_b band0 band1}}
    {row  BP2  4.8 bottom BGP BSDP}
    {chan BSDP {tail_p bias_p startup en_b band0_b band1_b}}
    {rail vdd  1.0}
}

# Heights of a stack: TRACK(channel,net), ROW(row) = {y0 y1 gateside gatechannel sdchannel},
# RAIL(stack,net) = {y0 y1}, NWELL(stack) and HEIGHT(stack).
proc build_stack {stk} {
    global STACKS TP TRACK ROW RAIL NWELL HEIGHT CHANNEL
    set y 0.0
    foreach item $STACKS($stk) {
        set a [lindex $item 1]
        switch [lindex $item 0] {
            rail {
                set h [lindex $item 2]
                set RAIL($stk,$a) [list $y [expr {$y+$h}]]
                set y [expr {$y+$h}]
            }
            chan {
                set CHANNEL($a) $stk
                set k 0
                foreach net [lindex $item 2] {
                    set TRACK($a,$net) [expr {$y + 0.2 + $TP/2 + $k*$TP}]
                    incr k
                }
                set top [expr {$y + 0.4 + $k*$TP}]
                if {[lindex $item 3] eq "well"} { set NWELL($stk) [expr {($y + $top)/2}] }
                set y $top
            }
            row {
                lassign $item - name h side gch sdch
                set ROW($name) [list $y [expr {$y+$h}] $side $gch $sdch]
                set y [expr {$y+$h}]
            }
        }
    }
    set HEIGHT($stk) $y
}
build_stack ring
build_stack bias

proc track_y {chan net} {
    global TRACK
    if {![info exists TRACK($chan,$net)]} { error "no track for $net in channel $chan" }
    return $TRACK($chan,$net)
}

# Draw one slice as its own cell. devices: {row name type w l nf gate even odd} each, where
# even and odd are the nets of the even and odd stripes; a gate named "diode" is strapped in
# Metal1 to the odd stripes beside the device. global: nets whose tracks run the full width.
# trunks: {net device dx} each, a Metal3 trunk dx from the middle of the device (or from the
# rows' right end, for device "end") joining the net's tracks in every channel. A device of
# type rppd lies along its row, its heads joined like stripes. Returns {width W net trunk-x ... device {x0 x1} ...}.
proc slice {cell devices global trunks {minwidth 0} {stk ring}} {
    global ROW RAIL HEIGHT NWELL TP
    load $cell -silent
    select top cell
    erase
    foreach r [array names ROW] { set x($r) 0.6 }
    array unset span
    array unset DEV
    set result {}
    # place each row from the left, then centre the shorter rows
    foreach d $devices {
        lassign $d row name type w l nf gate even odd
        lassign $ROW($row) y0 y1 side gch sdch
        if {$type eq "rppd"} {
            set m [res $name $w $l $x($row) [expr {($y0 + $y1)/2 - $w/2 - 0.1}]]
            set side none
        } else {
            set m [mos $name $type $w $l $nf $x($row) $y0 $side]
        }
        lassign [dict get $m bb] bx0 by0 bx1 by1
        # rows with their gate on top align the device's top with the row's top
        if {$side eq "top"} {
            select cell $name
            move n [um [expr {$y1 - $by1}]]
            select clear
            set m [mos_shift $m 0 [expr {$y1 - $by1}]]
        }
        lassign [dict get $m bb] bx0 by0 bx1 by1
        if {$by1 > $y1 + 1e-6 || $by0 < $y0 - 1e-6} { error "$name does not fit row $row" }
        set x($row) [expr {$bx1 + 0.5}]
        set DEV($name) $m
    }
    set rowend [expr {[tcl::mathfunc::max {*}[lmap r [array names x] {set x($r)}]] - 0.5}]
    set width [expr {max($minwidth, $rowend + 0.6)}]
    foreach d $devices {
        lassign $d row name
        set dx [expr {round(($rowend + 0.5 - $x($row)) / 2.0 / 0.005) * 0.005}]
        if {[info exists ::ROWSHIFT($row)]} { set dx [expr {$dx + $::ROWSHIFT($row)}] }
        if {$dx != 0} {
            select cell $name
            move e [um $dx]
            select clear
            set DEV($name) [mos_shift $DEV($name) $dx 0]
        }
        lassign [dict get $DEV($name) bb] bx0 by0 bx1 by1
        dict set result $name [list $bx0 $bx1]
        dict set result $name.xs [dict get $DEV($name) xs]
    }
    # wire each device to its channels
    foreach d $devices {
        lassign $d row name type w l nf gate even odd
        lassign $ROW($row) y0 y1 side gch sdch
        set m $DEV($name)
        set xs [dict get $m xs]
        set yg [dict get $m yg]
        set ys [expr {$side eq "top" ? [dict get $m ylo] : [dict get $m yhi]}]
        set yn [expr {$side eq "top" ? [dict get $m yhi] : [dict get $m ylo]}]
        set xg [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        if {[dict exists $m edge]} { gate_tab $m }
        if {$type eq "rppd"} {
        } elseif {$gate eq "diode"} {
            # the odd stripes run on to the gate bar; with one finger the strap turns over
            # to the bar's middle
            for {set k 1} {$k <= $nf} {incr k 2} {
                set xk [lindex $xs $k]
                set yb [expr {$yg > $yn ? $yg + 0.08 : $yg - 0.08}]
                rect metal1 [expr {$xk-0.13}] $yn [expr {$xk+0.13}] $yb
                if {abs($xk - $xg) > 0.01} {
                    # as tall as the contact pad, and no wider on the far side
                    rect metal1 $xg [expr {$yg-0.08}] [expr {$xk+0.13}] [expr {$yg+0.08}]
                }
            }
        } else {
            connect $gch $gate $xg $yg span $row $stk
        }
        set k 0
        foreach xk $xs {
            # the stripe's whole length too, which closes the notch of a contact on a
            # diffusion narrower than the contact
            if {$type ne "rppd"} { rect metal1 [expr {$xk-0.13}] $yn [expr {$xk+0.13}] $ys }
            connect $sdch [expr {$k % 2 ? $odd : $even}] $xk $ys span $row $stk
            incr k
        }
    }
    # trunks join a net's tracks in every channel that it has
    set xprev {}
    foreach {net dev dx} $trunks {
        if {$dev eq "end"} { set a [set b $rowend] } else { lassign [dict get $result $dev] a b }
        set xt [expr {round((($a + $b)/2.0 + $dx) / 0.005) * 0.005}]
        foreach xp $xprev {
            if {abs($xp - $xt) < $TP - 1e-6} {
                error "trunk of $net in $cell at $xt is too near another at $xp ($result)"
            }
        }
        lappend xprev $xt
        dict set result $net $xt
        set ys {}
        foreach key [concat [array names span *,$net] [array names span *,$net@*]] {
            set yt [track_y {*}[split $key ,]]
            lappend ys $yt
            lassign $span($key) a b
            set span($key) [list [expr {min($a,$xt)}] [expr {max($b,$xt)}]]
            via via2 $xt $yt
        }
        if {[llength $ys] < 2} { error "trunk of $net in $cell meets fewer than two tracks" }
        trunk $xt [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
    foreach xp $xprev { set width [expr {max($width, $xp + $TP)}] }
    # tracks: the global nets run the full width, the others span their vias
    foreach key [array names span] {
        lassign [split $key ,] ch track
        lassign $span($key) a b
        if {[lindex [split $track @] 0] in $global} { set a 0; set b $width } else {
            set a [expr {$a - 0.2}]; set b [expr {max($b + 0.2, $a + 0.6)}]
        }
        track [track_y $ch $track] $a $b
    }
    foreach net $global {
        foreach key [concat [array names ::TRACK *,$net] [array names ::TRACK *,$net@*]] {
            if {$::CHANNEL([lindex [split $key ,] 0]) ne $stk} { continue }
            if {![info exists span($key)]} { track $::TRACK($key) 0 $width }
        }
    }
    # rails with their taps, and the well
    lassign $RAIL($stk,vss) a b
    rect metal1 0 $a $width $b
    rect psd 0.3 [expr {$a+0.25}] [expr {$width-0.3}] [expr {$b-0.25}]
    rect psc 0.5 [expr {$a+0.42}] [expr {$width-0.5}] [expr {$b-0.42}]
    lassign $RAIL($stk,vdd) a b
    rect metal1 0 $a $width $b
    rect nwell 0 $NWELL($stk) $width $HEIGHT($stk)
    rect nsd 0.3 [expr {$a+0.25}] [expr {$width-0.3}] [expr {$b-0.25}]
    rect nsc 0.5 [expr {$a+0.42}] [expr {$width-0.5}] [expr {$b-0.42}]
    return [linsert $result 0 width $width]
}

proc mos_shift {m dx dy} {
    lassign [dict get $m bb] a b c d
    dict set m bb [list [expr {$a+$dx}] [expr {$b+$dy}] [expr {$c+$dx}] [expr {$d+$dy}]]
    foreach k {ylo yhi yg edge} {
        if {[dict exists $m $k]} { dict set m $k [expr {[dict get $m $k] + $dy}] }
    }
    dict set m xs [lmap v [dict get $m xs] {expr {$v + $dx}}]
    return $m
}

# Join a terminal at x y to its net in channel ch: Metal1 to the rail or to the net's track.
proc connect {ch net x y spanvar row {stk ring}} {
    global RAIL
    upvar $spanvar span
    if {[info exists ::TRACK($ch,$net@$row)]} { set net $net@$row }
    if {$net in {vss vdd} && ![info exists ::TRACK($ch,$net)]} {
        lassign $RAIL($stk,$net) a b
        set yr [expr {($a+$b)/2}]
        rect metal1 [expr {$x-0.13}] $y [expr {$x+0.13}] $yr
        return
    }
    set yt [track_y $ch $net]
    drop $x $y $yt
    if {[info exists span($ch,$net)]} {
        lassign $span($ch,$net) a b
        set span($ch,$net) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else {
        set span($ch,$net) [list $x $x]
    }
}

# --- The delay stage ---------------------------------------------------------------------

# One differential stage of the ring (the schematic's stage i): inputs gp and gn (gates of
# pair_p and pair_n), outputs outp and outn. Sizes are the schematic's, per finger. The
# outp side is drawn on the left and the outn side on the right, so each output's tracks
# span half the slice. Each pair's drain takes the odd stripes (two of six), so the output
# carries less junction.
set STAGE {
    {N1 dummy_p    nmos 1.5   0.13 2 outp vss vss}
    {N1 tail_base  nmos 4.0   0.26 3 vbn vss tbase}
    {N1 sw_base    nmos 3.75  0.13 4 en source tbase}
    {N1 tail_b0    nmos 3.0   0.26 2 vbn vss tb0}
    {N1 sw_b0      nmos 3.75  0.13 2 band0 source tb0}
    {N1 tail_b1    nmos 3.0   0.26 8 vbn vss tb1}
    {N1 sw_b1      nmos 3.75  0.13 8 band1 source tb1}
    {N1 dummy_n    nmos 1.5   0.13 2 outn vss vss}
    {N2 pair_n     nmos 2.25  0.13 5 gn source outp}
    {N2 pair_p     nmos 2.25  0.13 5 gp source outn}
    {P1 diode_b1_p pmos 2.85  0.26 4 diode lb1 outp}
    {P1 load_b1_p  pmos 2.85  0.26 4 vbp lb1 outp}
    {P1 diode_b0_p pmos 1.425 0.26 2 diode lb0 outp}
    {P1 load_b0_p  pmos 1.425 0.26 2 vbp lb0 outp}
    {P1 load_b0_n  pmos 1.425 0.26 2 vbp lb0 outn}
    {P1 diode_b0_n pmos 1.425 0.26 2 diode lb0 outn}
    {P1 load_b1_n  pmos 2.85  0.26 4 vbp lb1 outn}
    {P1 diode_b1_n pmos 2.85  0.26 4 diode lb1 outn}
    {P2 diode_p    pmos 1.9   0.26 3 diode vdd outp}
    {P2 load_p     pmos 1.9   0.26 3 vbp vdd outp}
    {P2 sw_load_b0 pmos 2.25  0.13 2 band0_b vdd lb0}
    {P2 sw_load_b1 pmos 3.0   0.13 6 band1_b vdd lb1}
    {P2 load_n     pmos 1.9   0.26 3 vbp vdd outn}
    {P2 diode_n    pmos 1.9   0.26 3 diode vdd outn}
}
set STAGE_TRUNKS {vbp load_b0_p 0  outp pair_n -1.0  source pair_p -1.0  lb0 load_p -0.5  lb1 load_n 0.5  outn pair_p 1.0}
set GLOBAL {vbn en band0 band1 vbp band0_b band1_b}

# A port: a label on a pad of the given metal at x y, made a port of the current cell. The
# pad lies over the wire of the same net in a child cell, so that the label has paint.
proc pin {net layer x y} {
    rect $layer [expr {$x-0.3}] [expr {$y-0.15}] [expr {$x+0.3}] [expr {$y+0.15}]
    box [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
    port make
}

proc metal4 {y x1 x2} {
    global TW
    rect metal4 [expr {min($x1,$x2)-0.2}] [expr {$y-$TW/2}] [expr {max($x1,$x2)+0.2}] [expr {$y+$TW/2}]
}

# A Metal4 line at y from an output's trunk at x1 to a Metal3 stub at x2 that comes down to a
# gate's track at yt.
proc gate_line {x1 x2 y yt} {
    via via3 $x1 $y
    metal4 $y $x1 $x2
    via via3 $x2 $y
    via via2 $x2 $yt
    trunk $x2 $y $yt
}

# --- The ring ----------------------------------------------------------------------------

# Four stages in a row, left to right. Stage i+1's pair_p gate takes stage i's outp and its
# pair_n gate stage i's outn; stage 1 takes clkn and clkp, crossed. Each join is a Metal4
# line from the output's trunk to a Metal3 stub on the gate's track; lines that overlap in x
# lie at different heights, and the two lines back from stage 4 lie 3.6 um apart.
proc ring {cell} {
    global STAGE GLOBAL STAGE_TRUNKS TRACK TW
    set s [slice vco_stage $STAGE $GLOBAL $STAGE_TRUNKS]
    set w [dict get $s width]
    set last {}
    foreach d $STAGE { if {![string match dummy* [lindex $d 1]]} { lappend last $d } }
    set s4 [slice vco_stage4 $last $GLOBAL $STAGE_TRUNKS $w]
    if {abs([dict get $s4 width] - $w) > 1e-6} { error "the last stage is wider than the others" }
    load $cell -silent
    select top cell
    erase
    foreach i {1 2 3 4} {
        set x0 [expr {($i-1)*$w}]
        box [um $x0] 0 [um $x0] 0
        getcell [expr {$i == 4 ? "vco_stage4" : "vco_stage"}] child 0 0
        identify stage$i
        set xo($i) [expr {$x0 + [dict get $s outp]}]
        set xn($i) [expr {$x0 + [dict get $s outn]}]
        lassign [dict get $s pair_p] a b; set xgp($i) [expr {$x0 + ($a+$b)/2}]
        lassign [dict get $s pair_n] a b; set xgn($i) [expr {$x0 + ($a+$b)/2}]
    }
    set ygp $TRACK(GN,gp)
    set ygn $TRACK(GN,gn)
    # stage i to stage i+1
    foreach i {1 2 3} {
        set j [expr {$i+1}]
        gate_line $xo($i) $xgp($j) [expr {$i == 2 ? $TRACK(GN,outn) : $ygp}] $ygp
        gate_line $xn($i) $xgn($j) $TRACK(MID,lb0) $ygn
    }
    # stage 4 back to stage 1: clkn to pair_p, clkp to pair_n
    set yw1 $TRACK(MID,source)
    trunk $xn(4) $yw1 $TRACK(MID,outn)
    gate_line $xn(4) $xgp(1) $yw1 $ygp
    gate_line $xo(4) $xgn(1) $TRACK(MID,outn@P1) $ygn
    return [dict create width [expr {4*$w}] stage $s xo [array get xo] xn [array get xn]]
}

# --- The replicas, the bias block and the end dummies -------------------------------------

# The half-buffer replicas: one side of a stage, its pair's gate at vdd, six times over in
# fingers of the stage's own width, so that they run at the stage's current density. In the
# replica the loads' gates take vctrl on the tracks that carry vbp elsewhere; in the vbp
# replica every load is a diode and its output is vbp.
proc replica_devices {diodes} {
    global STAGE
    set out {}
    foreach d $STAGE {
        lassign $d row name
        if {[string match dummy* $name] || $name eq "pair_p" || ([string match *_n $name] && $name ne "pair_n")} { continue }
        if {$diodes && [string match load* $name]} { lset d 6 diode }
        lset d 5 [expr {[lindex $d 5] * 6}]
        lappend out $d
    }
    return $out
}
# The pair's gate is tied up to vdd at pair_n's middle (vco), so the source trunk keeps 0.8 um clear of it.
set REPLICA_TRUNKS {vbp load_b0_p 0  outp pair_n -1.0  source pair_n 0.8  lb0 diode_p 0  lb1 sw_load_b1 -1.0}
set VBP_TRUNKS {outp pair_n -1.0  source pair_n 0.8  lb0 diode_p 0  lb1 sw_load_b1 -1.0}

# A Metal3 tie from a track at x y up to the vdd rail (Via1 and Via2 on the rail).
proc vdd_tie {x y {stk ring}} {
    global RAIL
    lassign $RAIL($stk,vdd) a b
    set yr [expr {($a + $b)/2}]
    via via2 $x $y
    trunk $x $y $yr
    rect metal2 [expr {$x-0.15}] [expr {$yr-0.25}] [expr {$x+0.15}] [expr {$yr+0.25}]
    via via1 $x $yr
    via via2 $x $yr
}

# The bias block's devices: sizes and fingers are the schematic's.
set BIAS {
    {BR  reference          rppd 0.5  40.0 1 -       bias_p reference_low}
    {BN1 mirror_n_in        nmos 2.0  1.0  12 diode  vss mirror_n}
    {BN1 mirror_n_out       nmos 2.0  1.0  12 mirror_n vss vbn}
    {BN1 vbn_off            nmos 0.5  0.13 1 en_b    vss vbn}
    {BN1 startup_sense      nmos 2.0  0.26 2 vbn     vss startup}
    {BN1 startup_off        nmos 0.15 0.13 1 en_b    vss startup}
    {BN1 reference_enable   nmos 1.0  0.13 1 en      vss reference_low}
    {BN1 inverter_n_en      nmos 0.15 0.13 1 en      vss en_b}
    {BN1 inverter_n_band0   nmos 0.15 0.13 1 band0   vss band0_b}
    {BN1 inverter_n_band1   nmos 0.15 0.13 1 band1   vss band1_b}
    {BN2 startup_pull       nmos 0.5  0.13 1 startup vdd vbn}
    {BP1 ota_p_replica      pmos 4.0  1.0  32 replica tail_p mirror_n}
    {BP1 ota_p_vctrl        pmos 4.0  1.0  32 vctrl   tail_p vbn}
    {BP2 ota_p_tail         pmos 4.0  0.5  10 bias_p  vdd tail_p}
    {BP2 reference_diode    pmos 2.0  0.5  1 diode   vdd bias_p}
    {BP2 reference_off      pmos 0.3  0.13 1 en      vdd bias_p}
    {BP2 startup_load       pmos 0.15 2.0  1 en_b    vdd startup}
    {BP2 inverter_p_en      pmos 0.3  0.13 1 en      vdd en_b}
    {BP2 inverter_p_band0   pmos 0.3  0.13 1 band0   vdd band0_b}
    {BP2 inverter_p_band1   pmos 0.3  0.13 1 band1   vdd band1_b}
}
# The vss drops of the row above pass over the resistor's row to the rail, so its heads are
# moved clear of them.
set ROWSHIFT(BR) 2.35

# local trunks over the devices, then the nets that leave the block, at its right end
set BIAS_TRUNKS {
    mirror_n mirror_n_out 0.7  startup startup_off 0  en_b inverter_n_en 0
    bias_p ota_p_tail 0  tail_p ota_p_replica 0
    vbn end 0.9  en end 1.5  band0 end 2.1  band1 end 2.7  band0_b end 3.3  band1_b end 3.9
}
set BIAS_GLOBAL {replica vctrl}

# A dummy at each end of the row: an n device on the vss rail and a p device on vdd, every
# terminal shorted.
set DUMMY {
    {N1 dummy_n nmos 4.0 0.26 2 diode vss vss}
    {P2 dummy_p pmos 3.0 0.13 2 diode vdd vdd}
}

# --- The vco -------------------------------------------------------------------------------

proc place {cell name x} {
    box [um $x] 0 [um $x] 0
    getcell $cell child 0 0
    identify $name
}

proc vco {} {
    global STAGE GLOBAL STAGE_TRUNKS REPLICA_TRUNKS VBP_TRUNKS BIAS BIAS_TRUNKS BIAS_GLOBAL DUMMY
    global TRACK HEIGHT RAIL TP
    set ring [ring vco_ring]
    set bias [slice vco_bias $BIAS $BIAS_GLOBAL $BIAS_TRUNKS 0 bias]
    set xb [expr {[dict get $bias width] + 0.6}]
    set rep [slice vco_replica [replica_devices 0] [lsearch -all -inline -not $GLOBAL vbp] $REPLICA_TRUNKS]
    set vbp [slice vco_vbp [replica_devices 1] $GLOBAL $VBP_TRUNKS]
    set dum [slice vco_dummy $DUMMY $GLOBAL {}]
    # the start-up pull's drain at vdd
    load vco_bias
    vdd_tie [lindex [dict get $bias startup_pull.xs] 0] $TRACK(BMID,vdd) bias
    # the replica's pair gate at vdd, and the vbp replica's output on the vbp tracks
    load vco_replica
    lassign [dict get $rep pair_n] a b
    vdd_tie [expr {($a + $b)/2}] $TRACK(GN,gn)
    load vco_vbp
    lassign [dict get $vbp pair_n] a b
    vdd_tie [expr {($a + $b)/2}] $TRACK(GN,gn)
    set xt [dict get $vbp outp]
    via via2 $xt $TRACK(GP,vbp)
    via via2 $xt $TRACK(GP,vbp@P1)

    load vco -silent
    select top cell
    erase
    place vco_bias bias 0
    set x [dict get $bias width]
    # joining cell, wide enough for the stacks beside the bias block's trunks
    set xj $x
    set x [expr {$x + 2.4}]
    set xr $x;   place vco_replica replica $x;   set x [expr {$x + [dict get $rep width]}]
    set xv $x;   place vco_vbp vbp_replica $x;   set x [expr {$x + [dict get $vbp width]}]
    set xd1 $x;  place vco_dummy dummy_left $x;  set x [expr {$x + [dict get $dum width]}]
    set xg $x;   place vco_ring ring $x;         set x [expr {$x + [dict get $ring width]}]
    set xd2 $x;  place vco_dummy dummy_right $x; set x [expr {$x + [dict get $dum width]}]
    set width $x

    # rails, taps and well across the joint
    lassign $RAIL(ring,vss) a b
    rect metal1 $xj $a $xr $b
    lassign $RAIL(ring,vdd) a b
    lassign $RAIL(bias,vdd) c d
    rect metal1 $xj $a $xr $b
    rect metal1 [expr {$xj - 1.0}] $a $xj $d
    rect nwell $xj $::NWELL(ring) $xr $HEIGHT(ring)

    # nets from the bias block to the row's tracks: Metal4 from the block's trunk to a stack on
    # the replica's track
    foreach {net ch} {vbn GN en GN band0 GN band1 GN band0_b GP band1_b GP} {
        set xt [dict get $bias $net]
        set y $TRACK($ch,$net)
        set ys [list]
        foreach key [array names TRACK B*,$net] { lappend ys $TRACK($key) }
        trunk $xt [tcl::mathfunc::min $y {*}$ys] [tcl::mathfunc::max $y {*}$ys]
        via via3 $xt $y
        metal4 $y $xt [expr {$xr + 0.3}]
        via via3 [expr {$xr + 0.3}] $y
        rect metal3 [expr {$xr + 0.05}] [expr {$y - 0.15}] [expr {$xr + 0.55}] [expr {$y + 0.15}]
        via via2 [expr {$xr + 0.3}] $y
    }
    # replica node and vctrl: from the block's tracks (full width) by a Metal3 column in the
    # joint to a Metal4 line, clear of the lines above, to the replica's trunks
    foreach {net trunk_net xs y4} [list replica outp [expr {$xj + 0.45}] $TRACK(BGP,replica) \
                                        vctrl vbp [expr {$xj + 1.25}] [expr {$TRACK(BGP,replica) - 0.6}]] {
        set y $TRACK(BGP,$net)
        track $y [expr {$xj - 0.3}] [expr {$xs + 0.3}]
        via via2 $xs $y
        trunk $xs $y $y4
        via via3 $xs $y4
        set xt [expr {$xr + [dict get $rep $trunk_net]}]
        metal4 $y4 $xs $xt
        trunk $xt $y4 $TRACK(GP,vbp)
        via via3 $xt $y4
    }
    return [dict create width $width height $HEIGHT(bias) ring $ring bias $bias xg $xg xj $xj xr $xr]
}

# --- Ports and checks ----------------------------------------------------------------------

# The ring's own ports, for its extraction alone.
proc ring_ports {r} {
    global TRACK HEIGHT
    load vco_ring
    foreach {net ch} {vbn GN en GN band0 GN band1 GN vbp GP band0_b GP band1_b GP} {
        pin $net metal2 0.35 $TRACK($ch,$net)
    }
    pin vss metal1 0.35 0.5
    pin vdd metal1 0.35 [expr {$HEIGHT(ring) - 0.5}]
    array set xo [dict get $r xo]
    array set xn [dict get $r xn]
    set y [expr {$TRACK(MID,outp) + 0.3}]
    foreach i {1 2 3} { pin outp$i metal3 $xo($i) $y; pin outn$i metal3 $xn($i) $y }
    pin clkp metal3 $xo(4) $y
    pin clkn metal3 $xn(4) $y
}

proc ports {v} {
    global TRACK HEIGHT
    set ring [dict get $v ring]
    set xg [dict get $v xg]
    set xr [dict get $v xr]
    set w [dict get $v width]
    foreach {net ch} {vbn GN en GN band0 GN band1 GN} {
        pin $net metal2 [expr {$xr + 1.0}] $TRACK($ch,$net)
    }
    pin vbp metal2 [expr {$w - 1.0}] $TRACK(GP,vbp)
    pin vctrl metal2 0.5 $TRACK(BGP,vctrl)
    pin vss metal1 [expr {$xg + 1.0}] 0.5
    pin vdd metal1 [expr {$xg + 1.0}] [expr {$HEIGHT(ring) - 0.5}]
    array set xo [dict get $ring xo]
    array set xn [dict get $ring xn]
    set y [expr {$TRACK(MID,outp) + 0.3}]
    pin clkp metal3 [expr {$xg + $xo(4)}] $y
    pin clkn metal3 [expr {$xg + $xn(4)}] $y
}

if {![info exists ::VCO_LIBRARY_ONLY]} {
    set v [vco]
    ring_ports [dict get $v ring]
    load vco
    ports $v
    puts "vco: [format %.2f [dict get $v width]] x [format %.2f [dict get $v height]] um"
    writeall force
    foreach cell {vco_ring vco} {
        load $cell
        select top cell
        drc style drc(full)
        drc on
        drc check
        drc catchup
        set errors 0
        foreach {why boxes} [drc listall why] { incr errors [llength $boxes] }
        puts "$cell: Magic DRC errors $errors"
        if {$errors > 0} { puts [drc listall why] }
    }
    # the ring alone, for its extraction ratio
    load vco_ring
    extract all
    ext2spice lvs
    ext2spice -o vco_ring_lvs.spice
    ext2spice lvs off
    ext2spice cthresh 0
    ext2spice -o vco_ring_pex.spice
    load vco
    gds write vco.gds
    quit -noprompt
}
