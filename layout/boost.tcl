# Gain-boost pair

gds readonly true
gds read devices.gds
load boost -silent

# Geometry in microns. Columns abut on pSD (rings 0.4 apart). Rows come in
# pairs around a shared channel of row trunks, each device with its base
# towards the channel and its ballast away from it; the wider centre gap
# holds the trunk twists and the base links between pairs.
set pitch 6.7
set edge 4.2
set mid [expr {$edge + 4.5*$pitch + 0.3}]
set width [expr {2*$mid}]
set pinx [expr {$width/4}]
set rows {15.95 25.65 39.35 49.05}
set height [expr {[lindex $rows 3] + 6.95}]
set strip 4.0

# Trunk tracks above the lower row's centre: bf and br run in Metal1 on
# the tracks, and x and y in Metal3 and Metal4 bands spread apart around
# them to keep the lines' coupling down
set lower 3.75
set upper 5.95
set lowband 3.35
set highband 6.6
set lowhalf 0.85
set highhalf 0.6
set thin 0.6

# Line feeds on each half: the edge column, the feed along the bottom into
# the pin, and the strap from the lower pair's trunk down to it
set column1 0.2
set column2 3.6
set feed1 3.0
set feed2 4.7
set strap1 18.25
set strap2 21.65
set pinhalf 3.4

proc snap {value} {
    return [expr {round($value*200)/200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1,$x2)}]] [snap [expr {min($y1,$y2)}]] \
        [snap [expr {max($x1,$x2)}]] [snap [expr {max($y1,$y2)}]]
    paint $layer
}

# Mirror an x coordinate onto the right half (side -1)
proc at {side x} {
    if {$side > 0} {return $x}
    return [expr {$::width - $x}]
}

proc place {cell x y {orientation ""}} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
}

# Unit-local rectangle: x mirrored by side (collector towards the cell edge),
# y by flip (-1 in the upper row of a pair)
proc local {layer xc yc side flip x1 y1 x2 y2} {
    rect $layer [expr {$xc+$side*$x1}] [expr {$yc+$flip*$y1}] \
        [expr {$xc+$side*$x2}] [expr {$yc+$flip*$y2}]
}

# Device turned base up (towards the channel), its ballast below the
# emitter, and the ring tied down to the ballast's vss contact row. The
# tie row's Metal1 stops at its contacts to leave the ballast head room
# for a second row of cuts.
proc device {xc yc side flip} {
    set orientation [dict get {1,1 v -1,1 180 1,-1 "" -1,-1 h} $side,$flip]
    place npn13G2 $xc $yc $orientation
    place rppd_w4u5_l0u5 [expr {$xc-2.25}] [expr {$yc - $flip*5.05 - ($flip < 0 ? 0.5 : 0)}]

    local psc $xc $yc $side $flip -3.0 -3.49 3.0 -3.17
    local m1 $xc $yc $side $flip -3.15 -3.49 3.15 -3.08
    local m1 $xc $yc $side $flip -3.15 -5.48 -2.65 -3.08
    local m1 $xc $yc $side $flip 2.65 -5.48 3.15 -3.08
}

# Active unit: emitter to its own ballast, base up to a short Metal2
# column across the channel, collector out to a column beside the device
proc unit {xc yc side flip} {
    device $xc $yc $side $flip

    # land the emitter on the whole ballast head in two rows of cuts
    local m2 $xc $yc $side $flip -0.925 -4.47 1.2 -0.77               ;# 0.8 mA
    local m2 $xc $yc $side $flip -2.2 -4.47 2.2 -3.7
    local m1 $xc $yc $side $flip -2.23 -4.42 2.23 -3.75
    local via1 $xc $yc $side $flip -2.18 -4.37 2.18 -3.76             ;# 0.8 mA, 22 cuts

    # bring out the base
    local m1 $xc $yc $side $flip -0.3 1.02 0.3 1.9
    local via1 $xc $yc $side $flip -0.1 1.6 0.1 1.8

    # bring out the collector
    local m1 $xc $yc $side $flip -0.925 -1.85 -2.6 -1.01
    local via1 $xc $yc $side $flip -2.505 -1.76 -1.895 -1.15
}

# Shorted dummy: base, emitter and collector joined in Metal1, emitter pad
# and ballast on the vss column
proc dummy {xc yc side flip} {
    device $xc $yc $side $flip
    local m1 $xc $yc $side $flip -0.35 -1.25 0.35 1.26
    local via1 $xc $yc $side $flip -0.8 -4.37 0.8 -4.17
}

# Paint metals over a box and their vias inset for the endcap enclosure
proc sheet {layers vias x1 y1 x2 y2} {
    lassign [list [expr {min($x1,$x2)}] [expr {max($x1,$x2)}]] x1 x2
    foreach layer $layers {rect $layer $x1 $y1 $x2 $y2}
    foreach via $vias {
        rect $via [expr {$x1+0.06}] [expr {$y1+0.06}] [expr {$x2-0.06}] [expr {$y2-0.06}]
    }
}

# Stack vias over one box, each metal padded by margin
proc stack {x1 y1 x2 y2 layers vias {margin 0.1}} {
    lassign [list [expr {min($x1,$x2)}] [expr {max($x1,$x2)}]] x1 x2
    foreach layer $layers {
        rect $layer [expr {$x1-$margin}] [expr {$y1-$margin}] [expr {$x2+$margin}] [expr {$y2+$margin}]
    }
    foreach via $vias {rect $via $x1 $y1 $x2 $y2}
}

# Unit array: the two rows of a pair hold the same device in each column,
# and the device alternates along the row and from pair to pair, so every
# unit's mirror image is a unit of the other device
foreach pair {0 1} {
    set y0 [lindex $rows [expr {2*$pair}]]
    set y1 [lindex $rows [expr {2*$pair+1}]]
    set low [expr {$y0+$lower}]
    set high [expr {$y0+$upper}]
    set cl [expr {$y0+$lowband}]
    set ch [expr {$y0+$highband}]
    foreach list {bf_left bf_right br_left br_right x_left x_right y_left y_right} {set $list {}}

    foreach side {1 -1} {
        dummy [at $side $edge] $y0 $side 1
        dummy [at $side $edge] $y1 $side -1
        for {set column 1} {$column <= 4} {incr column} {
            set xc [at $side [expr {$edge + $column*$pitch}]]
            unit $xc $y0 $side 1
            unit $xc $y1 $side -1

            # Each net sits on the upper trunk on one half and the lower
            # on the other: y and br upper on the left, x and bf on the right.
            # Outside the strap, the lower pair's low bands are thin.
            set forward [expr {(($column + $pair) % 2 == 0) == ($side > 0)}]
            set reach $highhalf
            if {$forward == ($side > 0)} {
                set collector $ch
                set base $low
            } else {
                set reach $lowhalf
                set collector $cl
                set base $high
                if {$pair == 0 && $column == 1} {set reach $thin}
            }
            set xcol [expr {$xc - $side*2.2}]
            set half [expr {$side > 0 ? "left" : "right"}]
            if {$forward} {
                lappend bf_$half $xc
                lappend y_$half $xcol
            } else {
                lappend br_$half $xc
                lappend x_$half $xcol
            }

            # run collector and base columns across the channel
            rect m2 [expr {$xcol-0.4}] [expr {$y0-1.9}] [expr {$xcol+0.4}] [expr {$y1+1.9}]
            rect via2 [expr {$xcol-0.305}] [expr {$collector-$reach+0.06}] [expr {$xcol+0.305}] [expr {$collector+$reach-0.06}] ;# 1.6 mA, 6 or 8 cuts
            rect m2 [expr {$xc-0.15}] [expr {$y0+1.5}] [expr {$xc+0.15}] [expr {$y1-1.5}]
            rect via1 [expr {$xc-0.1}] [expr {$base-0.1}] [expr {$xc+0.1}] [expr {$base+0.1}]
        }
    }

    # base trunks from the outermost column of each net to the twist
    rect m1 [expr {[tcl::mathfunc::min {*}$bf_left]-0.25}] [expr {$low-0.13}] [expr {$mid+0.13}] [expr {$low+0.13}]
    rect m1 [expr {$mid-0.13}] [expr {$high-0.13}] [expr {[tcl::mathfunc::max {*}$bf_right]+0.25}] [expr {$high+0.13}]
    rect m1 [expr {[tcl::mathfunc::min {*}$br_left]-0.25}] [expr {$high-0.13}] [expr {$mid-0.35}] [expr {$high+0.13}]
    rect m1 [expr {$mid+0.35}] [expr {$low-0.13}] [expr {[tcl::mathfunc::max {*}$br_right]+0.25}] [expr {$low+0.13}]

    # Collector trunks in Metal3 and Metal4. The low bands (x on the left,
    # y on the right) carry their half's two columns and the other half's
    # two through the twist; the high bands carry two columns. The lower
    # pair leaves down the straps, the upper pair along the bands to the
    # edge columns.
    set l0 [expr {$cl-$lowhalf}]
    set l1 [expr {$cl+$lowhalf}]
    set h0 [expr {$ch-$highhalf}]
    set h1 [expr {$ch+$highhalf}]
    foreach side {1 -1} {
        set inner [at $side [expr {$side > 0 ? $mid-1.4 : $mid-3.5}]]
        if {$pair == 0} {
            set outer [tcl::mathfunc::min {*}[lmap x [set [expr {$side > 0 ? "x_left" : "y_right"}]] {at $side $x}]]
            rect m3 [at $side [expr {$outer-0.4}]] [expr {$cl-$thin}] [at $side [expr {$strap1+0.5}]] [expr {$cl+$thin}] ;# 1.6 mA, 1.3 mA/um
            sheet {m3 m4} {via3} [at $side $strap1] $l0 $inner $l1               ;# 4.8 mA, 1.4 mA/um
        } else {
            sheet {m3 m4} {via3} [at $side $column1] $l0 $inner $l1              ;# 6.4 mA, 1.9 mA/um
        }
    }
    sheet {m3 m4} {via3} [expr {[tcl::mathfunc::min {*}$y_left]-0.4}] $h0 [expr {$mid-0.8}] $h1   ;# 3.2 mA, 1.3 mA/um
    sheet {m3 m4} {via3} [expr {$mid+1.4}] $h0 [expr {[tcl::mathfunc::max {*}$x_right]+0.4}] $h1 ;# 3.2 mA, 1.3 mA/um

    # twist bf and br: bf steps up in Metal1, br crosses over it in Metal2
    rect m1 [expr {$mid-0.13}] [expr {$low-0.13}] [expr {$mid+0.13}] [expr {$high+0.13}]
    rect via1 [expr {$mid-0.6}] [expr {$high-0.1}] [expr {$mid-0.4}] [expr {$high+0.1}]
    rect m2 [expr {$mid-0.65}] [expr {$high-0.15}] [expr {$mid+0.65}] [expr {$high+0.15}]
    rect m2 [expr {$mid+0.35}] [expr {$low-0.15}] [expr {$mid+0.65}] [expr {$high+0.15}]
    rect via1 [expr {$mid+0.4}] [expr {$low-0.1}] [expr {$mid+0.6}] [expr {$low+0.1}]

    # Twist x and y: y steps down in Metal3, and x crosses it once in
    # Metal4 and comes back under its step
    set d0 [expr {$y0+0.35}]
    set d1 [expr {$y0+2.05}]
    rect m3 [expr {$mid-0.85}] $l0 [expr {$mid+0.85}] $h1                    ;# 3.2 mA, 1.9 mA/um
    rect m3 [expr {$mid-0.85}] $l0 [expr {$mid+3.6}] $l1
    rect m4 [expr {$mid+1.2}] $d0 [expr {$mid+2.9}] $h1                       ;# 3.2 mA, 1.9 mA/um
    rect m4 [expr {$mid-2.9}] $d0 [expr {$mid+2.9}] $d1                       ;# 3.2 mA, 1.9 mA/um
    rect m4 [expr {$mid-2.9}] $d0 [expr {$mid-1.2}] $l1                       ;# 3.2 mA, 1.9 mA/um

    # drop the base links onto the upper trunks
    foreach side {1 -1} {
        set xlink [at $side [expr {$mid-1.05}]]
        rect via1 [expr {$xlink-0.1}] [expr {$high-0.1}] [expr {$xlink+0.1}] [expr {$high+0.1}]
    }
    set channel($pair) $high
}

# Base links between the pairs on the centre line, bf right of it and br
# left of it
foreach side {1 -1} {
    set xlink [at $side [expr {$mid-1.05}]]
    rect m2 [expr {$xlink-0.15}] [expr {$channel(0)-0.15}] [expr {$xlink+0.15}] [expr {$channel(1)+0.15}]
}

set r0 [lindex $rows 0]
set r1 [lindex $rows 1]
set r2 [lindex $rows 2]
set r3 [lindex $rows 3]

# Ground returns. The lowest row returns down through Metal1 and Metal2
# sheets to the bottom rail, and the middle and top rows return up to the
# top rail through straps between the columns. The comments give the
# current of each strap with the 16 units of one direction at 0.8 mA.

# Bottom row sheets, with a hole on each half for the base resistor and
# the coupling capacitor's tap. The vias go in first because erasing them
# around the hole also clears their metals. The cuts above and below the
# hole are painted apart from the rest, so that the arrays' corners keep
# their spacing.
set hole1 10.8
set hole2 15.2
rect via1 2.66 4.66 [at -1 2.66] [expr {$r0-5.24}]
foreach side {1 -1} {
    box values [expr {min([at $side [expr {$hole1-0.25}]], [at $side [expr {$hole2+0.25}]])}] 4.6 \
        [expr {max([at $side [expr {$hole1-0.25}]], [at $side [expr {$hole2+0.25}]])}] 10.8
    erase via1
    rect via1 [at $side $hole1] 4.66 [at $side $hole2] 5.95                  ;# 3.6 mA
    rect via1 [at $side $hole1] 10.35 [at $side $hole2] [expr {$r0-5.24}]    ;# 1.6 mA
}
set top [expr {$r0-4.71}]
foreach {x1 x2} [list 0 [expr {$pinx-$pinhalf-0.25}]  [expr {$strap2+0.25}] [at -1 [expr {$strap2+0.25}]] \
        [at -1 [expr {$pinx-$pinhalf-0.25}]] $width] {
    rect m2 $x1 0 $x2 3.0                                           ;# 3.6 mA
}
foreach {x1 y1 x2 y2} [list 19.0 3.0 [at -1 19.0] 4.2  2.6 4.2 [at -1 2.6] 6.2 \
        2.6 6.2 $hole1 10.1  $hole2 6.2 [at -1 $hole2] 10.1  [at -1 $hole1] 6.2 [at -1 2.6] 10.1 \
        2.6 10.1 [at -1 2.6] $top] {
    rect m2 $x1 $y1 $x2 $y2                                         ;# 3.6 mA
    rect m1 $x1 [expr {max($y1, 4.6)}] $x2 [expr {min($y2, $r0-5.18)}] ;# 3.2 mA
}

# bottom stacks up to the TopMetal1 strip, clear of the RF pins and feeds
set clear [expr {$strap2+0.25}]
foreach {x1 x2 y2} [list 0 [expr {$pinx-$pinhalf-0.25}] 2.0  $clear [at -1 $clear] $strip \
        [at -1 [expr {$pinx-$pinhalf-0.25}]] $width 2.0] {
    sheet {m3 m4 m5} {via2 via3 via4} $x1 0 $x2 $y2                   ;# 3.6 mA
}
rect m5 0 0 $width 2.0
rect m6 0 0 $width $strip                                          ;# 3.6 mA
rect via5 0.35 0.35 [at -1 0.35] 1.94
rect via5 [expr {$clear+0.1}] 0.35 [at -1 [expr {$clear+0.1}]] [expr {$strip-0.35}]

# middle rail under the shared ballast row, split for the base links
foreach side {1 -1} {
    sheet {m1} {} [at $side 2.6] [expr {$r1+5.18}] [at $side 33.25] [expr {$r2-5.18}]       ;# 3.2 mA
    sheet {m2} {via1} [at $side 2.6] [expr {$r1+5.18}] [at $side 32.6] [expr {$r2-5.18}]
    sheet {m2} {} [at $side 2.6] [expr {$r1+4.71}] [at $side 32.6] [expr {$r2-4.71}]         ;# 3.2 mA
    sheet {m3} {via2} [at $side 3.85] [expr {$r1+4.71}] [at $side 32.4] [expr {$r2-4.71}]
    sheet {m3 m4 m5} {via3 via4} [at $side 3.85] [expr {$r1+3.0}] [at $side 32.4] [expr {$r2-3.0}] ;# 3.2 mA
}

# Straps up through the upper pair between each base column and the next
# collector column, in Metal5 alone across the channel and 1.5 um either
# side of it to keep them off the collector trunks. They reach 1 um into
# both rails so that their via arrays merge with the rails' own.
set bands [list 3.85 7.3]
for {set column 1} {$column <= 3} {incr column} {
    set xc [expr {$edge + $column*$pitch}]
    lappend bands [expr {$xc+0.9}] [expr {$xc+3.1}]
}
set below [expr {$r2+$lower-1.9}]
set above [expr {$r2+$upper+1.9}]
foreach side {1 -1} {
    foreach {x1 x2} $bands {
        set x1 [at $side $x1]
        set x2 [at $side $x2]
        sheet {m5} {} $x1 [expr {$r2-4.0}] $x2 [expr {$r3+4.0}]          ;# 0.6 mA, 0.9 mA at the dummies
        sheet {m3 m4} {via3 via4} $x1 [expr {$r2-4.0}] $x2 $below
        sheet {m3 m4} {via3 via4} $x1 $above $x2 [expr {$r3+4.0}]
    }
    sheet {m5} {} [at $side [expr {$edge + 4*$pitch + 1.25}]] [expr {$r2-4.0}] \
        [at $side 32.9] [expr {$r3+4.0}]                                ;# 0.2 mA
}

# top rail over the upper ballast row and its TopMetal1 strip
sheet {m1} {} 1.0 [expr {$r3+5.18}] [at -1 1.0] $height               ;# 3.2 mA
sheet {m2} {via1} 1.0 [expr {$r3+5.18}] [at -1 1.0] $height
sheet {m2} {} 0 [expr {$r3+4.71}] $width $height                     ;# 3.2 mA
sheet {m3} {via2} 0 [expr {$r3+4.71}] $width $height
sheet {m3 m4 m5} {via3 via4} 0 [expr {$r3+3.0}] $width $height         ;# 9.2 mA
rect m6 0 [expr {$height-$strip}] $width $height                  ;# 9.2 mA
rect via5 0.35 [expr {$height-$strip+0.35}] [at -1 0.35] [expr {$height-0.35}]

foreach side {1 -1} {
    # run vss up through the dummies
    rect m2 [at $side [expr {$edge-0.925}]] 0 [at $side [expr {$edge+0.925}]] $height ;# 0.2 mA

    # Line feed: the upper pair's current comes down the edge column and
    # along the bottom, the lower pair's down the strap, and both meet at
    # the pin. The edge column and the feed pair Metal4 with Metal3 clear
    # of the bias pins to keep their footprint small.
    set top0 [expr {$r0+$lowband+$lowhalf}]
    set top2 [expr {$r2+$lowband+$lowhalf}]
    sheet {m3 m4} {via3} [at $side $column1] 12.45 [at $side [expr {$column1+1.7}]] $top2 ;# 6.4 mA, 1.9 mA/um
    rect m3 [at $side $column1] $feed1 [at $side $column2] 12.6                        ;# 6.4 mA, 1.9 mA/um
    sheet {m3 m4} {via3} [at $side $column1] $feed1 [at $side $strap2] $feed2           ;# 6.4 mA, 1.9 mA/um
    rect m3 [at $side $strap1] $feed1 [at $side $strap2] $top0                         ;# 6.4 mA, 1.9 mA/um
    rect m3 [at $side [expr {$pinx-$pinhalf}]] 0 [at $side [expr {$pinx+$pinhalf}]] $feed1 ;# 12.8 mA, 1.9 mA/um

    # coupling capacitor over the lowest row
    place cmim_8u11 [expr {$side > 0 ? 9.3 : $width-9.3-8.11}] 11.41

    # Hang the base resistor's head on the bottom plate's tap. Magic joins
    # the bases at that head, so the tap is an array on every layer (36
    # Via1 cuts, 24 each of Via2 to Via4) and reads 4.15 ohm from the plate
    # to the bases, most of it the head's own six-cut contact bar. Filling
    # the ground sheets' hole with the tap saved 0.8 ohm but put 6 fF more
    # on the base net. A narrow neck crosses bias_yx.
    place rppd_w2u_l1u67 [expr {$side > 0 ? 12.0 : $width-12.0-2.0}] 6.9
    stack [at $side 11.5] 7.55 [at $side 14.5] 9.5 {m1 m2 m3 m4} {via1 via2 via3 via4} 0.05 ;# under 0.1 mA
    rect m5 [at $side 11.45] 7.5 [at $side 14.55] 9.55
    rect m5 [at $side 12.25] 9.55 [at $side 13.75] 10.81

    # Hang the resistor's foot on bias_xy or bias_yx. Its 4 cuts each of
    # Via1 to Via3 and the contact bar read 10.3 ohm from the bias_xy pin
    # (15.9 ohm from bias_yx, across the bridge).
    stack [at $side 12.1] 6.52 [at $side 13.9] 6.72 {m2 m3} {via1 via2 via3} 0.05 ;# under 0.1 mA

    # drop the plate onto the nearest column of its base net, the signal's
    # way to the bases
    set xbase [at $side [expr {$edge + 2*$pitch}]]
    stack [expr {$xbase-$side*1.5}] [expr {$r0+1.3}] [expr {$xbase+$side*0.1}] [expr {$r0+2.2}] \
        {m2} {via2} 0.05                                                 ;# under 0.1 mA
    stack [expr {$xbase-$side*3.0}] [expr {$r0+1.3}] [expr {$xbase+$side*0.1}] [expr {$r0+2.2}] \
        {m3 m4} {via3 via4} 0.05

    # Take the top plate over to the strap on its own Metal5 island, clear
    # of the bottom plate. It carries no DC.
    rect m6 [at $side 16.8] 12.25 [at $side $strap2] 18.7
    rect via5 [at $side [expr {$strap1+0.5}]] 12.7 [at $side [expr {$strap2-0.5}]] 18.2
    rect m5 [at $side [expr {$strap1+0.4}]] 12.25 [at $side $strap2] 18.7
    rect m4 [at $side [expr {$strap1+0.4}]] 12.25 [at $side $strap2] $top0
    rect via4 [at $side [expr {$strap1+0.46}]] 12.31 [at $side [expr {$strap2-0.06}]] 18.64
    rect via3 [at $side [expr {$strap1+0.46}]] 12.31 [at $side [expr {$strap2-0.06}]] 18.64
}

# Bias tracks: bias_xy steps up on the centre line in Metal4 and bias_yx
# steps down over it on a Metal5 bridge. They narrow under the coupling
# capacitors and keep their full height at the side edges. Each carries
# the base current of 16 units, under 0.1 mA.
rect m4 0 6 2 8
rect m4 2 6 19.5 7
rect m4 19.5 6 [expr {$mid+1}] 8
rect m4 [expr {$mid-1}] 6 [expr {$mid+1}] 12
rect m4 [expr {$mid-1}] 10 [at -1 19.5] 12
rect m4 0 10 2 12
rect m4 2 10 19.5 10.6
rect m4 19.5 10 [expr {$mid-2.5}] 12
rect m4 [at -1 19.5] 10 [at -1 2] 10.6
rect m4 [at -1 2] 10 $width 12
rect m4 [expr {$mid+2.5}] 6 [at -1 19.5] 8
rect m4 [at -1 19.5] 6 [at -1 2] 7
rect m4 [at -1 2] 6 $width 8
rect m5 [expr {$mid-4.5}] 6 [expr {$mid-2.5}] 12
rect m5 [expr {$mid-4.5}] 6 [expr {$mid+4.5}] 8
rect via4 [expr {$mid-4.2}] 10.3 [expr {$mid-2.8}] 11.7
rect via4 [expr {$mid+2.8}] 6.3 [expr {$mid+4.2}] 7.7

# Ports in the schematic's order; the top vss strip is a second label of
# the same port
box values [expr {$pinx-$pinhalf}] 0 [expr {$pinx+$pinhalf}] 3
label x c metal3
port make 1
box values [expr {$width-$pinx-$pinhalf}] 0 [expr {$width-$pinx+$pinhalf}] 3
label y c metal3
port make 2
box values 0 6 2 8
label bias_xy c metal4
port make 3
box values 0 10 2 12
label bias_yx c metal4
port make 4
box values 0 0 $width $strip
label vss c metal6
port make 5
box values 0 [expr {$height-$strip}] $width $height
label vss c metal6
port make 5

gds write boost
quit -noprompt
