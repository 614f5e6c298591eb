# FEED-FORWARD SIZES
# Width and length in um, as in cells/opamp.spice. They are tuned against the ripple and may move.
set size(XCFF) {9 9}
set size(XRFF) {0.5 460}
set size(XCFB) {36 36}
set size(XRFR) {0.5 460}
set size(XCFR) {36 36}
set size(XCUP) {67.15 67.15}

set out_dir [lindex $argv end]
if {$out_dir eq "" || ![file isdirectory $out_dir]} {
    error "usage: magic ... layout/opamp.tcl OUT_DIR"
}

# GRID AND PAINT
proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc square {layer x y size} {
    set x [snap $x]
    set y [snap $y]
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Place a generated device with its centre at x, y.
proc place {name device parameters x y} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$parameters
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [snap [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [snap [expr {$y - ($y1 + $y2) / 2.0}]]
    if {$dx != 0} {move e $dx}
    if {$dy != 0} {move n $dy}

    # Magic writes no EXTBlock for rppd, so it goes out as a mask hint on the top cell.
    if {$device eq "rppd"} {
        global extblock
        select cell $name
        lassign [box values] x1 y1 x2 y2
        lappend extblock [snap [expr {$x1 - 0.18}]] [snap [expr {$y1 - 0.18}]] \
            [snap [expr {$x2 + 0.18}]] [snap [expr {$y2 + 0.18}]]
    }
    select clear
}

# DEVICE SHAPES
# Each shape returns its extent {left bottom right top} about its centre, and a
# draw procedure paints it and returns its terminals as {net y width x_start layer}:
# a horizontal strap at y, which the lane carries to its net's column.
proc mos_pitch {l} {return [expr {$l + 0.38}]}

proc mos_extent {model w l nf} {
    set half [expr {$nf * [mos_pitch $l] / 2.0}]
    if {[string match *pmos $model]} {set side 1.28; set top 1.36} else {set side 0.97; set top 1.05}
    return [list [expr {-$half - $side}] [expr {-$w / 2.0 - 1.4}] [expr {$half + $side}] [expr {$w / 2.0 + $top}]]
}

# Gates are contacted at both ends, since a bare poly end leaves too little pSD
# round the gate (pSD.i, pSD.j). The vias cover 80% of each finger to keep
# Metal2 clear of the gate bars, and their cut array ends at least 0.4 w - 0.25
# from the middle of the finger.
proc mos_draw {name model w l nf nets x y {wide 0}} {
    lassign $nets drain gate source bulk
    set pitch [mos_pitch $l]
    place $name $model [list w $w l $l nf $nf topc 1 botc 1 guard 1 conn_gates 1 viasrc 80 viadrn 80] $x $y
    set first [expr {$x - $nf * $pitch / 2.0}]
    set last [expr {$x + $nf * $pitch / 2.0}]
    set strap [expr {$wide ? 1.0 : 0.3}]
    set finger [expr {0.4 * $w - 0.25 - 0.105}]
    set ygate [expr {$y + $w / 2.0 + 0.22}]
    set ybulk [expr {$y - $w / 2.0 - 0.59}]
    set ring [expr {$first - 0.51}]
    set xgate [expr {$first + $pitch / 2.0}]
    square via2 $xgate $ygate 0.2

    if {$nf == 1} {
        # drain taken down past the ring, bulk from the right-hand side of the ring
        set ysource $y
        set ydrain [expr {$y - $w / 2.0 - 1.15}]
        foreach xs [list $first $last] {
            square metal2 $xs $y 0.4
            square via2 $xs $y 0.2
        }
        rect metal3 [expr {$first - 0.15}] [expr {$ydrain - 0.15}] [expr {$first + 0.15}] [expr {$y + 0.15}]
        set ring [expr {$last + 0.51}]
    } else {
        set ysource [expr {$y - $finger}]
        set ydrain [expr {$y + $finger}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$first + $k * $pitch}]
            square via2 $xs [expr {$k % 2 ? $ysource : $ydrain}] 0.2
        }
    }
    square metal1 $ring $ybulk 0.3
    square via1 $ring $ybulk 0.2
    square metal2 $ring $ybulk 0.4
    square via2 $ring $ybulk 0.2

    return [list \
        [list $drain $ydrain $strap [expr {$first - 0.15}] metal3] \
        [list $gate $ygate 0.3 [expr {$xgate - 0.15}] metal3] \
        [list $source $ysource $strap [expr {$first + $pitch - 0.15}] metal3] \
        [list $bulk $ybulk 0.3 [expr {$ring - 0.2}] metal3]]
}

proc res_extent {w l} {
    set half [expr {max($w / 2.0, 0.25) + 0.3}]
    return [list -$half [expr {-$l / 2.0 - 0.6}] $half [expr {$l / 2.0 + 0.6}]]
}

# One rppd bar; its terminals are the top (R1) and bottom (R2) heads.
proc res_draw {name w l nets x y} {
    place $name rppd [list w $w l $l bar 0 guard 0] $x $y
    set head [expr {$l / 2.0 + 0.24}]
    square via2 $x [expr {$y + $head}] 0.2
    square via2 $x [expr {$y - $head}] 0.2
    set start [expr {$x - 0.15}]
    return [list [list [lindex $nets 0] [expr {$y + $head}] 0.3 $start metal3] \
                 [list [lindex $nets 1] [expr {$y - $head}] 0.3 $start metal3]]
}

# A series chain of an odd number of bars, joined head to head on metal2. It starts
# at the bottom of the first bar and ends at the top of the last.
proc snake_extent {w l bars} {
    set pitch [expr {max($w, 0.5) + 1.2}]
    set half [expr {$bars * $pitch / 2.0}]
    set segment [expr {$l / $bars}]
    return [list -$half [expr {-$segment / 2.0 - 0.6}] $half [expr {$segment / 2.0 + 0.6}]]
}

proc snake_draw {name w l bars nets x y} {
    set pitch [expr {max($w, 0.5) + 1.2}]
    set segment [snap [expr {double($l) / $bars}]]
    set head [expr {$segment / 2.0 + 0.24}]
    set first [expr {$x - ($bars - 1) * $pitch / 2.0}]
    set half [expr {max($w / 2.0 - 0.07, 0.18)}]
    for {set i 0} {$i < $bars} {incr i} {
        place ${name}_$i rppd [list w $w l $segment bar 0 guard 0] [expr {$first + $i * $pitch}] $y
        if {$i < $bars - 1} {
            set end [expr {$i % 2 ? -$head : $head}]
            rect metal2 [expr {$first + $i * $pitch - $half}] [expr {$y + $end - 0.185}] \
                [expr {$first + ($i + 1) * $pitch + $half}] [expr {$y + $end + 0.185}]
        }
    }
    set last [expr {$first + ($bars - 1) * $pitch}]
    square metal2 $first [expr {$y - $head}] 0.4
    square via2 $first [expr {$y - $head}] 0.2
    square metal2 $last [expr {$y + $head}] 0.4
    square via2 $last [expr {$y + $head}] 0.2
    return [list [list [lindex $nets 0] [expr {$y - $head}] 0.3 [expr {$first - 0.15}] metal3] \
                 [list [lindex $nets 1] [expr {$y + $head}] 0.3 [expr {$last - 0.15}] metal3]]
}

proc cap_extent {w l} {
    return [list [expr {-$w / 2.0 - 0.6}] [expr {-$l / 2.0 - 0.6}] [expr {$w / 2.0 + 3.0}] [expr {$l / 2.0 + 0.6}]]
}

# The top plate (first net) leaves on TopMetal2, the bottom plate on Metal5.
proc cap_draw {name w l nets x y} {
    place $name cap_cmim [list w $w l $l wmax 75 lmax 75] $x $y
    set ytop [expr {$y + $l / 4.0}]
    set ybottom [expr {$y - $l / 4.0}]
    set xvia [expr {$x + $w / 2.0 - 1.6}]
    square via6 $xvia $ytop 2.0
    return [list [list [lindex $nets 0] $ytop 2.4 [expr {$xvia - 1.2}] metal7] \
                 [list [lindex $nets 1] $ybottom 1.0 [expr {$x + $w / 2.0}] metal5]]
}

# ROWS, LANES AND THE CHANNEL
# The PMOS row lies above a horizontal channel and the NMOS, resistor and capacitor
# row below it. Every net has one Metal5 track in the channel. Each stack of devices
# has a lane on its right with one Metal4 column for each net that it uses; the
# straps run to the column and the column runs to the track. The two rows use
# alternate column sites, so their columns never meet in the channel.
set column_pitch 1.2
set row_x(top) 0.0
set row_x(bottom) 0.0
set columns {}
set extblock {}

proc extent_of {item} {
    lassign $item kind
    switch $kind {
        mos   {lassign $item kind name model w l nf nets wide; return [mos_extent $model $w $l $nf]}
        res   {lassign $item kind name w l nets; return [res_extent $w $l]}
        snake {lassign $item kind name w l bars nets; return [snake_extent $w $l $bars]}
        cap   {lassign $item kind name w l nets; return [cap_extent $w $l]}
    }
}

proc draw_item {item x y} {
    lassign $item kind
    switch $kind {
        mos   {lassign $item kind name model w l nf nets wide; return [mos_draw $name $model $w $l $nf $nets $x $y $wide]}
        res   {lassign $item kind name w l nets; return [res_draw $name $w $l $nets $x $y]}
        snake {lassign $item kind name w l bars nets; return [snake_draw $name $w $l $bars $nets $x $y]}
        cap   {lassign $item kind name w l nets; return [cap_draw $name $w $l $nets $x $y]}
    }
}

# Items are listed from the channel outwards.
proc stack {side items} {
    global row_x column_pitch columns channel_top channel_bottom
    set width 0
    foreach item $items {
        lassign [extent_of $item] left bottom right top
        set width [expr {max($width, $right - $left)}]
    }
    set x $row_x($side)
    set y [expr {$side eq "top" ? $channel_top + 3.0 : $channel_bottom - 3.0}]
    set terminals {}
    foreach item $items {
        lassign [extent_of $item] left bottom right top
        set centre [expr {$x + $width / 2.0}]
        if {$side eq "top"} {
            set centre_y [expr {$y - $bottom}]
            set y [expr {$centre_y + $top + 1.5}]
        } else {
            set centre_y [expr {$y - $top}]
            set y [expr {$centre_y + $bottom - 1.5}]
        }
        lappend terminals {*}[draw_item $item [expr {$centre - ($left + $right) / 2.0}] $centre_y]
    }

    # one column for each net of the stack
    set offset [expr {$side eq "top" ? 0.0 : $column_pitch / 2.0}]
    set site [expr {ceil(($x + $width + 1.0 - $offset) / $column_pitch) * $column_pitch + $offset}]
    set placed {}
    foreach terminal $terminals {
        lassign $terminal net ystrap strap start layer
        if {![dict exists $placed $net]} {
            dict set placed $net [list $site $ystrap $ystrap]
            set site [expr {$site + $column_pitch * ([power $net] ? 2 : 1)}]
        }
        lassign [dict get $placed $net] xcolumn low high
        dict set placed $net [list $xcolumn [expr {min($low, $ystrap)}] [expr {max($high, $ystrap)}]]
        strap $layer $start $xcolumn $ystrap $strap
    }
    dict for {net where} $placed {
        lassign $where xcolumn low high
        lappend columns [list $net $xcolumn $side [expr {$side eq "top" ? $high : $low}]]
    }
    set row_x($side) [expr {$site + 1.5}]
}

proc power {net} {return [expr {$net in {vdd vss out}}]}

# A strap from start to the column at x, and its via down to Metal4.
proc strap {layer start x y width} {
    set half [expr {$width / 2.0}]
    switch $layer {
        metal3 {
            rect metal3 $start [expr {$y - $half}] [expr {$x + 0.2}] [expr {$y + $half}]
            square via3 $x $y 0.2
        }
        metal5 {
            rect metal5 $start [expr {$y - $half}] [expr {$x + 0.5}] [expr {$y + $half}]
            square via4 $x $y 0.2
        }
        metal7 {
            rect metal7 $start [expr {$y - $half}] [expr {$x + 1.2}] [expr {$y + $half}]
            square via6 $x $y 2.0
            square metal6 $x $y 2.4
            square via5 $x $y 0.62
            square metal5 $x $y 0.9
            square via4 $x $y 0.2
        }
    }
}

# CHANNEL TRACKS
# From the PMOS row down to the NMOS row. The supplies and OUT are wide and carry
# TopMetal1 and TopMetal2 over their Metal5.
set tracks {
    vdd ib pbias tail pcas pstack pab top1 top2 mirror env fold1 fold2 gp
    out millerp millern isense sense fb rup_mid rdn_mid sw fbfeed fbreturn
    gn nab nstack ncas nbias en enb en_slow vss
}
set y -1.0
foreach net $tracks {
    set width [expr {[power $net] ? 8.0 : 0.5}]
    set space [expr {[power $net] ? 2.0 : 0.5}]
    set y [expr {$y - $space / 2.0 - $width / 2.0}]
    set track($net) [list $y $width]
    set y [expr {$y - $width / 2.0 - $space / 2.0}]
}
set channel_top 0.0
set channel_bottom [expr {$y - 1.0}]

# TOP CELL
load opamp
select top cell
box values 0 0 0 0

proc pmos {name w l nf nets {wide 0}} {return [list mos $name sg13_hv_pmos $w $l $nf $nets $wide]}
proc nmos {name w l nf nets {wide 0}} {return [list mos $name sg13_hv_nmos $w $l $nf $nets $wide]}

# OUTPUT PMOS AND ITS REPLICA
# XMPO is four blocks of 25 um fingers, because a 50 um finger leaves its middle
# more than 20 um from the well tie (LU.a). The replica fingers sit between the
# halves with a dummy on either side, and the array ends in dummies.
set dummy_p {vdd vdd vdd vdd}
stack top [list [pmos XDP1 25 0.4 1 $dummy_p] [pmos XDP2 25 0.4 1 $dummy_p]]
stack top [list [pmos XMPO_A 25 0.4 50 {out gp vdd vdd} 1] [pmos XMPO_B 25 0.4 50 {out gp vdd vdd} 1]]
stack top [list [pmos XDP3 25 0.4 1 $dummy_p] [pmos XDP4 25 0.4 1 $dummy_p]]
stack top [list [pmos XMPR_A 25 0.4 1 {isense gp vdd vdd}] [pmos XMPR_B 25 0.4 1 {isense gp vdd vdd}]]
stack top [list [pmos XDP5 25 0.4 1 $dummy_p] [pmos XDP6 25 0.4 1 $dummy_p]]
stack top [list [pmos XMPO_C 25 0.4 50 {out gp vdd vdd} 1] [pmos XMPO_D 25 0.4 50 {out gp vdd vdd} 1]]
stack top [list [pmos XDP7 25 0.4 1 $dummy_p] [pmos XDP8 25 0.4 1 $dummy_p]]

# CLAMPS ON THE OUTPUT GATE
stack top [list [pmos XSPU 10 0.4 40 {gp en_slow vdd vdd}] [pmos XSP6 4 0.4 1 {gp en vdd vdd}] \
               [pmos XSP2 1 0.4 1 {mirror en vdd vdd}]]

# MIRROR, CASCODES AND CLASS-AB CONTROL
stack top [list [pmos XM9 30 0.4 10 {gp pcas top1 vdd}] [pmos XM7 10 0.6 10 {top1 mirror vdd vdd}]]
stack top [list [pmos XM10 30 0.4 10 {mirror pcas top2 vdd}] [pmos XM8 10 0.6 10 {top2 mirror vdd vdd}]]
stack top [list [pmos XM11 5 0.4 8 {gn pab gp gp}] [pmos XSP4 1 0.4 1 {pab en vdd vdd}] \
               [pmos XSP5 1 0.4 1 {pstack en vdd vdd}]]

# INPUT PAIR
# Common centroid: 1A 2A 2B 1B over 2C 1C 1D 2D.
set side1 {fold1 env tail tail}
set side2 {fold2 fb tail tail}
stack top [list [pmos XM2C 22.5 0.6 20 $side2] [pmos XM1A 22.5 0.6 20 $side1]]
stack top [list [pmos XM1C 22.5 0.6 20 $side1] [pmos XM2A 22.5 0.6 20 $side2]]
stack top [list [pmos XM1D 22.5 0.6 20 $side1] [pmos XM2B 22.5 0.6 20 $side2]]
stack top [list [pmos XM2D 22.5 0.6 20 $side2] [pmos XM1B 22.5 0.6 20 $side1]]

# TAIL AND BIAS
stack top [list [pmos XMB1_A 20 2 34 {tail pbias vdd vdd}] [pmos XMB1_B 20 2 34 {tail pbias vdd vdd}]]
stack top [list [pmos XMB1_C 20 2 34 {tail pbias vdd vdd}] [pmos XMB1_D 20 2 34 {tail pbias vdd vdd}]]
stack top [list [pmos XMB2 20 2 5 {nbias ib vdd vdd}] [pmos XMBQ 20 2 5 {pbias pbias vdd vdd}]]
stack top [list [pmos XMB0 10 2 1 {ib ib vdd vdd}] [pmos XMB6 10 2 1 {ncas pbias vdd vdd}] \
               [pmos XMB13 10 2 1 {nab pbias vdd vdd}]]
stack top [list [pmos XMB5 5 1.6 1 {pcas pcas vdd vdd}] [pmos XMB8 13 0.4 1 {pstack pstack vdd vdd}] \
               [pmos XMB9 2.35 0.4 1 {pab pab pstack pstack}]]

# CLASS-AB CAPACITOR
# 130 um square in four units, since one MIM may hold at most 5625 um2 (MIM.g).
stack top [list [list cap XCAB_A 65 65 {gp gn}] [list cap XCAB_B 65 65 {gp gn}]]
stack top [list [list cap XCAB_C 65 65 {gp gn}] [list cap XCAB_D 65 65 {gp gn}]]

# OUTPUT NMOS AND ITS REPLICA
set dummy_n {vss vss vss vss}
stack bottom [list [nmos XDN1 13 0.45 1 $dummy_n]]
stack bottom [list [nmos XMNO_A 13 0.45 50 {out gn vss vss} 1]]
stack bottom [list [nmos XDN2 13 0.45 1 $dummy_n]]
stack bottom [list [nmos XMNR 13 0.45 1 {isense gn vss vss}]]
stack bottom [list [nmos XDN3 13 0.45 1 $dummy_n]]
stack bottom [list [nmos XMNO_B 13 0.45 50 {out gn vss vss} 1]]
stack bottom [list [nmos XDN4 13 0.45 1 $dummy_n]]

# CLAMPS AND CLASS-AB NMOS
stack bottom [list [nmos XM12 5 0.45 4 {gp nab gn vss}] [nmos XSN5 4 0.45 1 {gn enb vss vss}] \
                  [nmos XSN3 1 0.45 1 {nab enb vss vss}] [nmos XSN4 1 0.45 1 {nstack enb vss vss}]]

# FOLDING CASCODES AND SINKS
stack bottom [list [nmos XM5 20 0.45 10 {gn ncas fold1 vss}] [nmos XM6 20 0.45 10 {mirror ncas fold2 vss}]]
stack bottom [list [nmos XM3 20 2 45 {fold1 nbias vss vss}] [nmos XM4 20 2 45 {fold2 nbias vss vss}]]

# NMOS BIAS
stack bottom [list [nmos XMB3 16.665 2 3 {nbias nbias vss vss}] [nmos XMBP 16.665 2 3 {pbias nbias vss vss}]]
stack bottom [list [nmos XMB4 5 2 1 {pcas nbias vss vss}] [nmos XMB7 1 2 1 {ncas ncas vss vss}] \
                  [nmos XMB10 5 2 1 {pab nbias vss vss}]]
stack bottom [list [nmos XMB11 3.38 0.45 1 {nstack nstack vss vss}] [nmos XMB12 1.18 0.45 1 {nab nab nstack vss}]]

# MILLER ZEROS
stack bottom [list [list res XRZP 10 12 {out millerp}] [list res XRZN 10 15 {out millern}]]

# GAIN-2 DIVIDER
# Each arm is two 100 um bars in series, interleaved up, down, up, down.
stack bottom [list [list res XRUP_A 20 100 {sense rup_mid}]]
stack bottom [list [list res XRDN_A 20 100 {fb rdn_mid}]]
stack bottom [list [list res XRUP_B 20 100 {rup_mid fb}]]
stack bottom [list [list res XRDN_B 20 100 {rdn_mid vss}]]

# FEED-FORWARD AND POWER-UP FILTER
lassign $size(XRFF) w l
stack bottom [list [list snake XRFF $w $l 7 {sw fbfeed}]]
lassign $size(XRFR) w l
stack bottom [list [list snake XRFR $w $l 7 {fb fbreturn}]]
stack bottom [list [list snake XRPU 1 78 3 {en en_slow}]]

# CAPACITORS
lassign $size(XCUP) w l
stack bottom [list [list cap XCUP $w $l {sense fb}] [list cap XCDN 63 63 {fb vss}]]
lassign $size(XCFB) w l
stack bottom [list [list cap XCCP 51.5 51.5 {millerp gp}] [list cap XCCN 36 36 {millern gn}] \
                  [list cap XCFB $w $l {fbfeed fb}]]
lassign $size(XCFR) w l
set feed_forward [list cap XCFF {*}$size(XCFF) {sw fb}]
stack bottom [list [list cap XCFR $w $l {fbreturn vss}] [list cap XCPU 26 26 {en_slow vss}] $feed_forward]

# COLUMNS
set channel_left -6.0
set channel_right [expr {max($row_x(top), $row_x(bottom)) + 2.0}]
foreach column $columns {
    lassign $column net x side ystrap
    if {![info exists track($net)]} {error "$net has no track"}
    lassign $track($net) y width
    set half [expr {[power $net] ? 0.5 : 0.15}]
    if {$side eq "top"} {
        rect metal4 [expr {$x - $half}] [expr {$y - $width / 2.0}] [expr {$x + $half}] [expr {$ystrap + 0.2}]
    } else {
        rect metal4 [expr {$x - $half}] [expr {$ystrap - 0.2}] [expr {$x + $half}] [expr {$y + $width / 2.0}]
    }
    square via4 $x $y 0.2
    lappend reach($net) $x
}

# TRACKS, SUPPLY METALS AND PORTS
proc supply {left right y width} {
    rect metal6 $left [expr {$y - $width / 2.0}] $right [expr {$y + $width / 2.0}]
    rect metal7 $left [expr {$y - $width / 2.0}] $right [expr {$y + $width / 2.0}]
    for {set x [expr {$left + 3.0}]} {$x < $right - 9.0} {set x [expr {$x + 12.0}]} {
        foreach offset {-2.0 2.0} {
            square via5 $x [expr {$y + $offset}] 0.62
            square via6 [expr {$x + 6.0}] [expr {$y + $offset}] 2.0
        }
    }
}

set ports {env out sense sw isense ib en enb vdd vss}
foreach net $tracks {
    if {![info exists reach($net)]} {error "$net has no column"}
    lassign $track($net) y width
    set left [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.5}]
    set right [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.5}]
    if {$net in $ports} {set left $channel_left}
    rect metal5 $left [expr {$y - $width / 2.0}] $right [expr {$y + $width / 2.0}]
    if {[power $net]} {supply $left $right $y $width}
}
set index 0
foreach net $ports {
    lassign $track($net) y width
    set layer [expr {[power $net] ? "metal7" : "metal5"}]
    box values [snap [expr {$channel_left + 0.5}]] [snap $y] [snap [expr {$channel_left + 0.5}]] [snap $y]
    label $net c $layer
    port make [incr index]
}

select top cell
property MASKHINTS_EXTBLOCK $extblock
puts "opamp: [box values]"
for {set i 0} {$i < [feedback count]} {incr i} {
    feedback find $i
    puts "feedback: [feedback why] at [box values]"
}
gds write $out_dir/opamp.gds
quit -noprompt
