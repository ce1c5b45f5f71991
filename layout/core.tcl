# core layout

gds readonly true
foreach leaf {term dcblock bdcell boost bias decap} {
    gds read $leaf.gds
}
load core

# Stage A is drawn left of the axis x = 0 and stage B is its mirror image.
# Band B holds the bias cell and the inner-line terminations, band M the DC
# blocks, the distributed cells and the boost, band T the decap and the
# outer-line terminations. Every inductor node leaves on a TopMetal2 riser
# that keeps clear of the termination MIMs.
proc extent {cell} {
    load $cell
    select top cell
    set values [box values]
    load core
    return [list [lindex $values 2] [lindex $values 3]]
}
foreach leaf {term dcblock bdcell boost bias decap} {
    lassign [extent $leaf] width($leaf) height($leaf)
}
set gap 6.0
set gap_low 12.0
set gap_high 14.0
set margin 10.0
set edge 8.0
set riser 6.0
# TopMetal2 lines that run side by side for over 50 um keep 5 um apart
# where either is wider than 5 um (the kit's wide-line space)
set wide_gap 5.0

# band origins
set y_b $margin
set y_m [expr {$y_b + max($height(bias), $height(term)) + $gap_low}]
set h_m [expr {max($height(bdcell), $height(boost), $height(dcblock))}]
set y_t [expr {$y_m + $h_m + $gap_high}]
set y_top [expr {$y_t + max($height(term), $height(decap)) + $margin}]

# cell origins and riser columns, left half
set x_bias [expr {-$width(bias) / 2}]
set x_boost [expr {-$width(boost) / 2}]
set x_decap [expr {-$width(decap) / 2}]
set x_a2 [expr {$x_boost - $gap - $width(bdcell)}]
set x_a1 [expr {$x_a2 - $gap - $width(bdcell)}]
set x_dca [expr {$x_a1 - $gap - $width(dcblock)}]
set x_oa0 [expr {$x_dca + $width(dcblock) / 2}]
set x_oa1 [expr {$x_a1 + $width(bdcell) / 2}]
set x_oa2 [expr {$x_a2 + $width(bdcell) / 2}]
set x_x [expr {$x_boost + $width(boost) / 4}]
set column_oa1 [expr {$x_oa2 - 11}]
set column_oa0 [expr {$x_oa2 - 22}]
set x_toa [expr {$column_oa0 - $riser / 2 - 2.5 - $width(term)}]
set x_tia [expr {$column_oa1 - $riser / 2 - 4.5 - $width(term)}]
set x_oa3 [expr {$x_toa + $width(term) / 2}]
set x_ia0 [expr {$x_tia + $width(term) / 2}]
set x_left [expr {min($x_dca, $x_toa, $x_tia) - $gap - $edge}]
# feed pins, 39 um into each term and 64.5 to 67.7 um up it
set x_koa [expr {$x_toa + 39}]
set x_kia [expr {$x_tia + 39}]
set x_right [expr {-$x_left}]

# paint a rectangle and its mirror image about the axis
proc both {layer x1 y1 x2 y2} {
    foreach {left right} [list $x1 $x2 [expr {-$x2}] [expr {-$x1}]] {
        box values ${left}um ${y1}um ${right}um ${y2}um
        paint $layer
    }
}

# place a cell on the axis, or a cell at its lower-left corner and its
# mirror image
proc centre {cell y {flip ""}} {
    global width
    box values [expr {-$width($cell) / 2}]um ${y}um [expr {-$width($cell) / 2}]um ${y}um
    getcell $cell child 0 0
    if {$flip ne ""} {upsidedown}
    select clear
}
proc place {cell x y {flip ""}} {
    global width
    set mirror_x [expr {-$x - $width($cell)}]
    foreach {at mirrored} [list $x 0 $mirror_x 1] {
        box values ${at}um ${y}um ${at}um ${y}um
        getcell $cell child 0 0
        if {$flip ne ""} {upsidedown}
        if {$mirrored} {sideways}
        select clear
    }
}

# stack vias from Metal3 up to a top metal over a box
# TopVia1 needs 0.42 um of TopMetal1 round its cut and TopVia2 0.5 um, so
# the cuts sit 0.4 um inside the metals.
proc stack {x1 y1 x2 y2 {top m7}} {
    set layers [dict get {m6 {m3 m4 m5 m6} m7 {m3 m4 m5 m6 m7}} $top]
    set cuts [dict get {m6 {via3 via4 via5} m7 {via3 via4 via5 via6}} $top]
    foreach layer $layers {both $layer $x1 $y1 $x2 $y2}
    foreach cut $cuts {
        both $cut [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
    }
}

# join a TopMetal1 strip to the TopMetal2 above it over a box
proc topvia {x1 y1 x2 y2} {
    both m6 $x1 $y1 $x2 $y2
    both m7 $x1 $y1 $x2 $y2
    both via6 $x1 $y1 $x2 $y2
}

# place the leaves
centre bias $y_b
place term $x_tia $y_b flip
place bdcell $x_a1 $y_m
place bdcell $x_a2 $y_m
centre boost $y_m
place dcblock $x_dca $y_m
place term $x_toa $y_t
centre decap $y_t

# Inner risers: each inner tap drops on Metal3 into the gap below band M,
# where a stack lifts it. ia1 runs on TopMetal1 to its column beside ia2,
# so that neither crosses the inner-line termination. Pin to the devices
# fed, with the leaves' own stacks and buses (make risers, core extracted
# with wiring resistance): ia0 0.89, ia1 1.10, ia2 1.04 and x 1.39 ohm,
# against 0.5 ohm and on the pending list.
set jog_low [expr {$y_m - $gap_low + 2.5}]
set jog_high [expr {$y_m - 2.5}]
set half [expr {$riser / 2}]
foreach x [list $x_oa1 $x_oa2] {
    both m3 [expr {$x - 2.5}] $jog_low [expr {$x + 2.5}] [expr {$y_m + 1}]   ;# 9.6 mA, 1.9 mA/um
}
both m3 [expr {$x_x - 3.4}] $jog_low [expr {$x_x + 3.4}] [expr {$y_m + 1}]   ;# 12.8 mA, 1.9 mA/um
stack [expr {$x_oa1 - $half}] $jog_low [expr {$x_oa1 + $half}] $jog_high m6
both m6 [expr {$x_oa1 - $half}] $jog_low [expr {$column_oa1 + $half}] $jog_high
topvia [expr {$column_oa1 - $half}] $jog_low [expr {$column_oa1 + $half}] $jog_high
foreach x [list $x_oa2 $x_x] {
    stack [expr {$x - $half}] $jog_low [expr {$x + $half}] $jog_high
}
foreach x [list $column_oa1 $x_oa2 $x_x] {
    both m7 [expr {$x - $half}] 0 [expr {$x + $half}] $jog_high
}

# ia0 leaves the flipped termination's line pin straight down
both m3 [expr {$x_ia0 - 1.5}] [expr {$margin / 2 - $half}] [expr {$x_ia0 + 1.5}] [expr {$y_b + 1}]
stack [expr {$x_ia0 - $half}] [expr {$margin / 2 - $half}] [expr {$x_ia0 + $half}] [expr {$margin / 2 + $half}]
both m7 [expr {$x_ia0 - $half}] 0 [expr {$x_ia0 + $half}] [expr {$margin / 2 + $half}]

# Outer risers: oa2 rises straight, oa1 runs on TopMetal1 above the
# distributed cells and oa0 above the boost's top, each to its column at
# the decap's end, wide_gap apart and clear of the outer-line termination.
# Pin to the devices fed (make risers, as above): oa0 0.86, oa1 0.93,
# oa2 0.91 and oa3 0.87 ohm.
set top_bd [expr {$y_m + $height(bdcell)}]
set top_dc [expr {$y_m + $height(dcblock)}]
set jog1_low [expr {$top_bd + 3}]
set jog1_high [expr {$jog1_low + 10}]
set jog0_low [expr {$y_m + $h_m + 1.5}]
set jog0_high [expr {$y_t - 2.5}]
foreach x [list $x_oa1 $x_oa2] {
    both m3 [expr {$x - 1.5}] [expr {$top_bd - 1}] [expr {$x + 1.5}] $jog1_high
}
both m3 [expr {$x_oa0 - 1.5}] [expr {$top_dc - 1}] [expr {$x_oa0 + 1.5}] $jog0_high
stack [expr {$x_oa2 - $half}] $jog1_low [expr {$x_oa2 + $half}] $jog1_high
stack [expr {$x_oa1 - $half}] $jog1_low [expr {$x_oa1 + $half}] $jog1_high m6
both m6 [expr {$x_oa1 - $half}] $jog1_low [expr {$column_oa1 + $half}] $jog1_high
topvia [expr {$column_oa1 - $half}] $jog1_low [expr {$column_oa1 + $half}] $jog1_high
stack [expr {$x_oa0 - $half}] [expr {$top_dc + 1}] [expr {$x_oa0 + $half}] $jog0_high m6
both m6 [expr {$x_oa0 - $half}] $jog0_low [expr {$column_oa0 + $half}] $jog0_high
topvia [expr {$column_oa0 - $half}] $jog0_low [expr {$column_oa0 + $half}] $jog0_high
both m7 [expr {$x_oa2 - $half}] $jog1_low [expr {$x_oa2 + $half}] $y_top
both m7 [expr {$column_oa1 - $half}] $jog1_low [expr {$column_oa1 + $half}] $y_top
both m7 [expr {$column_oa0 - $half}] $jog0_low [expr {$column_oa0 + $half}] $y_top

# oa3 leaves the termination's line pin straight up
set top_t [expr {$y_t + $height(term)}]
both m3 [expr {$x_oa3 - 1.5}] [expr {$top_t - 1}] [expr {$x_oa3 + 1.5}] [expr {$top_t + $riser + 1}]
stack [expr {$x_oa3 - $half}] [expr {$top_t + 1}] [expr {$x_oa3 + $half}] [expr {$top_t + $riser + 1}]
both m7 [expr {$x_oa3 - $half}] [expr {$top_t + 1}] [expr {$x_oa3 + $half}] $y_top

# Feed risers: each term's feed pin lifts straight to TopMetal2 and runs
# to the nearer edge. The choke current crosses it, 19 mA at most.
# The term's own Via2 and Via3 join its pin plates, so the lift starts at
# Via4, which keeps the two arrays off each other's grid. Each choke pin
# reads 1.19 ohm to its feed resistor (make risers, as above).
proc lift {x y1 y2} {
    global half
    foreach layer {m4 m5 m6 m7} {both $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2}
    foreach cut {via4 via5 via6} {
        both $cut [expr {$x - $half + 0.4}] [expr {$y1 + 0.4}] [expr {$x + $half - 0.4}] [expr {$y2 - 0.4}]
    }
}
lift $x_koa [expr {$y_t + 64.5}] [expr {$y_t + 67.7}]
both m7 [expr {$x_koa - $half}] [expr {$y_t + 64.5}] [expr {$x_koa + $half}] $y_top   ;# 19 mA, 3.2 mA/um
set feed_low [expr {$y_b + $height(term) - 67.7}]
set feed_high [expr {$y_b + $height(term) - 64.5}]
lift $x_kia $feed_low $feed_high
both m7 [expr {$x_kia - $half}] 0 [expr {$x_kia + $half}] $feed_high   ;# 19 mA, 3.2 mA/um

# RF ports: the DC block pads out to the side edges on Metal3
set y_rfa [expr {$y_m + $height(dcblock) / 2}]
both m3 $x_left [expr {$y_rfa - 1.5}] $x_dca [expr {$y_rfa + 1.5}]

# bias lines: strips between the band M cells, and each line from the
# bias cell up into the gap beside the boost
foreach y {6 10} {
    set y1 [expr {$y_m + $y}]
    set y2 [expr {$y1 + 2}]
    both m4 [expr {$x_a1 + $width(bdcell)}] $y1 $x_a2 $y2
    both m4 [expr {$x_a2 + $width(bdcell)}] $y1 $x_boost $y2
}
set x_feed [expr {$x_boost - $gap / 2}]
set y_jog [expr {$y_b + $height(bias) + 3}]
both m3 -21.5 [expr {$y_b + $height(bias)}] -18.5 [expr {$y_jog + 1}]
both via2 -21.3 [expr {$y_jog - 0.8}] -18.7 [expr {$y_jog + 0.8}]
both m2 [expr {$x_feed - 1.5}] [expr {$y_jog - 1}] -18.5 [expr {$y_jog + 1}]
both via2 [expr {$x_feed - 1.3}] [expr {$y_jog - 0.8}] [expr {$x_feed + 1.3}] [expr {$y_jog + 0.8}]
both m3 [expr {$x_feed - 1.5}] [expr {$y_jog - 1}] [expr {$x_feed + 1.5}] [expr {$y_m + 8}]
both via3 [expr {$x_feed - 1.3}] [expr {$y_m + 6.2}] [expr {$x_feed + 1.3}] [expr {$y_m + 7.8}]

# Ground grid. Every leaf lands its vss on a TopMetal1 strip, which TopVia2
# joins to TopMetal2 straps. Currents are at fast_hot with every unit on
# (44 mA in all), against 16 mA/um for TopMetal2 and 10 mA a TopVia2 cut;
# each strip joint has tens of cuts. Straps are at most 26 um wide, so that no
# TopMetal2 needs a slit (30 um), and keep wide_gap from each other and from
# the risers.
# Band M: one strap along the bottom of the gain cells carries their 12 to
# 20 mA of emitter current to the straps of bands B and T.
set bar_high [expr {$y_m + 26}]
set x_bar [expr {$x_a1 - 3}]
both m7 $x_bar $y_m 0 $bar_high                     ;# 44 mA at most, 1.7 mA/um
foreach x [list $x_a1 $x_a2] {
    topvia [expr {$x + 0.5}] $y_m [expr {$x + $width(bdcell) - 0.5}] [expr {$y_m + 4.5}]
}
topvia [expr {$x_boost + 0.5}] $y_m -0.5 [expr {$y_m + 3}]

# The reference's ground: one strap from the bias cell's vss strip up to the
# band M strap under the boost, 18.65 um wide to keep wide_gap from the x and
# y risers. Nothing else returns through it, so the reference sees the
# ground of the gain units.
set x_ref [expr {$x_x + $half + $wide_gap}]
both m7 $x_ref $y_b 0 $y_m                           ;# 2.6 mA, 0.14 mA/um
topvia $x_ref $y_b 0 [expr {$y_b + 3}]

# Band B: straps from band M down over the inner-line termination to the
# bottom edge, each 26 um or less and clear of ia0 and the ia columns
set tia_rail [expr {$y_b + $height(term) - 3}]
set strap_right [expr {$column_oa1 - $half - $wide_gap}]
set straps [list [expr {$x_tia + 2}] [expr {$x_kia - $half - 3}] \
    [expr {$x_kia + $half + 3}] [expr {$x_ia0 - $half - 3}] \
    [expr {$x_ia0 + $half + 3}] [expr {$x_ia0 + $half + 27}] \
    [expr {$x_ia0 + $half + 27 + $wide_gap}] $strap_right]
foreach {x1 x2} $straps {
    if {$x2 - $x1 > 26} {set x2 [expr {$x1 + 26}]}
    both m7 $x1 0 $x2 $y_m                           ;# 11 mA at most, 1.5 mA/um at 7.6 um
    topvia $x1 $tia_rail $x2 [expr {$tia_rail + 3}]
}

# the left and right edges, joined to band M below the DC block
both m7 $x_left 0 [expr {$x_left + $edge}] $y_top
both m7 $x_left [expr {$y_m - 8}] $x_bar $y_m

# Band T: straps up over the outer-line termination to the top edge, clear
# of the riser columns and oa3. Over the DC block they start above it, to
# keep vss off the rfa plate, and a link above the DC block joins them.
set toa_rail $y_t
set link_low [expr {$top_dc + 1}]
set columns_left [expr {$column_oa0 - $half - $wide_gap}]
set straps [list [expr {$x_toa + 2}] [expr {$x_koa - $half - 3}] \
    [expr {$x_koa + $half + 3}] [expr {$x_oa3 - $half - 3}] \
    [expr {$x_oa3 + $half + 3}] [expr {$x_oa3 + $half + 27}] \
    [expr {$x_oa3 + $half + 27 + $wide_gap}] $columns_left]
foreach {x1 x2} $straps {
    if {$x2 - $x1 > 26} {set x2 [expr {$x1 + 26}]}
    set y1 [expr {$x1 < $x_dca + $width(dcblock) + 2 ? $link_low : $bar_high - 1}]
    both m7 $x1 $y1 $x2 $y_top                       ;# 11 mA at most, 1.5 mA/um at 7.6 um
    topvia $x1 $toa_rail $x2 [expr {$toa_rail + 3}]
}
both m7 $x_left $link_low $columns_left [expr {$link_low + 6}]

# over the decap the vss straps stop short of its vdd strip; the inner pair
# keeps wide_gap across the axis
set decap_top [expr {$y_t + $height(decap)}]
set x_inner [expr {$x_oa2 + $half + $wide_gap}]
set x_centre [expr {$x_inner + 26 + $wide_gap}]
set decap_straps [list $x_inner [expr {$x_inner + 26}] \
    $x_centre [expr {min($x_centre + 26, -$wide_gap / 2)}]]
foreach {x1 x2} $decap_straps {
    both m7 $x1 $bar_high $x2 [expr {$decap_top - 6}]   ;# 44 mA at most, 1.7 mA/um
    topvia $x1 $y_t $x2 [expr {$y_t + 3}]
}

# the boost's upper rows land on a second strip along its top edge
set boost_top [expr {$y_m + $height(boost)}]
topvia $x_centre [expr {$boost_top - 4}] [lindex $decap_straps end] $boost_top

# vdd: straps from the decap's top strip to the top edge, and from the
# bias cell's top strip down to the bottom edge beside the x riser
foreach {x1 x2} $decap_straps {
    both m7 $x1 [expr {$decap_top - 3.5}] $x2 $y_top   ;# 44 mA at most, 1.7 mA/um
    topvia $x1 [expr {$decap_top - 3}] $x2 $decap_top
}
set bias_top [expr {$y_b + $height(bias)}]
set vdd_x1 [expr {$x_x - $half - 26 - $wide_gap}]
set vdd_x2 [expr {$x_x - $half - $wide_gap}]
both m7 $vdd_x1 0 $vdd_x2 $bias_top                  ;# under 1 mA
topvia $vdd_x1 [expr {$bias_top - 3}] $vdd_x2 $bias_top

# label the ports in the order of the core's subcircuit
proc pin {name layer x1 y1 x2 y2 number} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make $number
}
proc top_pin {name x number} {
    global y_top riser
    pin $name m7 [expr {$x - $riser / 2}] [expr {$y_top - 2}] [expr {$x + $riser / 2}] $y_top $number
}
proc bottom_pin {name x number} {
    global riser
    pin $name m7 [expr {$x - $riser / 2}] 0 [expr {$x + $riser / 2}] 2 $number
}
pin rfa m3 $x_left [expr {$y_rfa - 1.5}] [expr {$x_left + 3}] [expr {$y_rfa + 1.5}] 1
pin rfb m3 [expr {$x_right - 3}] [expr {$y_rfa - 1.5}] $x_right [expr {$y_rfa + 1.5}] 2
both m3 -11.5 0 -8.5 [expr {$y_b + 1}]
pin dir m3 8.5 0 11.5 3 3
pin iref m3 -11.5 0 -8.5 3 4
pin vdd m7 $vdd_x1 0 $vdd_x2 2 5
pin vdd m7 [expr {-$vdd_x2}] 0 [expr {-$vdd_x1}] 2 5
pin vdd m7 $x_inner [expr {$y_top - 2}] [expr {$x_inner + 26}] $y_top 5
pin vss m7 $x_left [expr {$y_m - 8}] [expr {$x_left + $edge}] $y_m 6
pin vss m7 [expr {$x_right - $edge}] [expr {$y_m - 8}] $x_right $y_m 6
foreach x1 [list [expr {$x_tia + 2}] [expr {-$x_tia - 28}]] {
    pin vss m7 $x1 0 [expr {$x1 + 26}] 2 6
}
foreach x1 [list [expr {$x_toa + 2}] [expr {-$x_toa - 28}]] {
    pin vss m7 $x1 [expr {$y_top - 2}] [expr {$x1 + 26}] $y_top 6
}
set number 7
foreach {name x} [list oa0 $column_oa0 oa1 $column_oa1 oa2 $x_oa2 oa3 $x_oa3] {
    top_pin $name $x $number
    incr number
}
foreach {name x} [list ia0 $x_ia0 ia1 $column_oa1 ia2 $x_oa2 x $x_x] {
    bottom_pin $name $x $number
    incr number
}
foreach {name x} [list y $x_x ib2 $x_oa2 ib1 $column_oa1 ib0 $x_ia0] {
    bottom_pin $name [expr {-$x}] $number
    incr number
}
foreach {name x} [list ob3 $x_oa3 ob2 $x_oa2 ob1 $column_oa1 ob0 $column_oa0] {
    top_pin $name [expr {-$x}] $number
    incr number
}
top_pin koa $x_koa $number
bottom_pin kia $x_kia [incr number]
bottom_pin kib [expr {-$x_kia}] [incr number]
top_pin kob [expr {-$x_koa}] [incr number]

gds write core
quit -noprompt
