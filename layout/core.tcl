# core layout

gds readonly true
foreach leaf {term dcblock bdcell boost bias decap} {
    gds read $leaf.gds
}
load core

# Stage A is drawn left of the axis x = 0 and stage B is its mirror image.
# Three bands: band B holds the bias cell and the inner-line terminations,
# band M the DC blocks, the distributed cells and the boost, band T the
# decap and the outer-line terminations.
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
set band_gap 12.0
set margin 10.0
set wire 4.0

# band origins
set y_b $margin
set y_m [expr {$y_b + max($height(bias), $height(term)) + $band_gap}]
set y_t [expr {$y_m + max($height(bdcell), $height(boost), $height(dcblock)) + $band_gap}]
set y_top [expr {$y_t + max($height(term), $height(decap)) + $margin}]

# cell origins, left half
set x_bias [expr {-$width(bias) / 2}]
set x_boost [expr {-$width(boost) / 2}]
set x_decap [expr {-$width(decap) / 2}]
set x_a2 [expr {$x_boost - $gap - $width(bdcell)}]
set x_a1 [expr {$x_a2 - $gap - $width(bdcell)}]
set x_tia [expr {$x_bias - $gap - $width(term)}]
set x_toa [expr {$x_decap - $gap - $width(term)}]
set x_dca [expr {$x_a1 - $gap - $width(dcblock)}]
set x_left [expr {min($x_a1, $x_tia, $x_dca) - $gap - $wire}]
set y_dca $y_m

# paint a rectangle and its mirror image about the axis
proc both {layer x1 y1 x2 y2} {
    foreach {left right} [list $x1 $x2 [expr {-$x2}] [expr {-$x1}]] {
        box values ${left}um ${y1}um ${right}um ${y2}um
        paint $layer
    }
}

# place a cell on the axis, or a cell at its lower-left corner and its
# mirror image
proc centre {cell y} {
    global width
    box values [expr {-$width($cell) / 2}]um ${y}um [expr {-$width($cell) / 2}]um ${y}um
    getcell $cell child 0 0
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

# stack vias from Metal3 up to TopMetal2 over a square centred at x, y
proc stack {x y} {
    global wire
    set half [expr {$wire / 2}]
    set x1 [expr {$x - $half}]
    set x2 [expr {$x + $half}]
    set y1 [expr {$y - $half}]
    set y2 [expr {$y + $half}]
    foreach layer {m3 m4 m5 m6 m7} {
        both $layer $x1 $y1 $x2 $y2
    }
    set x1 [expr {$x1 + 0.4}]
    set x2 [expr {$x2 - 0.4}]
    set y1 [expr {$y1 + 0.4}]
    set y2 [expr {$y2 - 0.4}]
    foreach cut {via3 via4 via5 via6} {
        both $cut $x1 $y1 $x2 $y2
    }
}

# run an RF pin of a cell to a TopMetal2 wire at the core edge
proc riser {x y_pin y_stack y_edge} {
    global wire
    set half [expr {$wire / 2}]
    both m3 [expr {$x - 1.5}] [expr {min($y_pin, $y_stack)}] [expr {$x + 1.5}] [expr {max($y_pin, $y_stack)}]
    stack $x $y_stack
    both m7 [expr {$x - $half}] [expr {min($y_stack, $y_edge)}] [expr {$x + $half}] [expr {max($y_stack, $y_edge)}]
}

# place the leaves
centre bias $y_b
place term $x_tia $y_b flip
place bdcell $x_a1 $y_m
place bdcell $x_a2 $y_m
centre boost $y_m
place term $x_toa $y_t
centre decap $y_t
place dcblock $x_dca $y_dca

# outer line taps to the top edge
set above_m [expr {$y_t - $band_gap / 2}]
set x_oa0 [expr {$x_dca + $width(dcblock) / 2}]
set x_oa1 [expr {$x_a1 + $width(bdcell) / 2}]
set x_oa2 [expr {$x_a2 + $width(bdcell) / 2}]
set x_oa3 [expr {$x_toa + $width(term) / 2}]
set top_stack [expr {$y_top - $margin / 2}]
riser $x_oa0 [expr {$y_dca + $height(dcblock)}] $above_m $y_top
riser $x_oa1 [expr {$y_m + $height(bdcell)}] $above_m $y_top
riser $x_oa2 [expr {$y_m + $height(bdcell)}] $above_m $y_top
riser $x_oa3 [expr {$y_t + $height(term)}] $top_stack $y_top

# inner line taps and the boost ends to the bottom edge
set below_m [expr {$y_m - $band_gap / 2}]
set x_ia0 [expr {$x_tia + $width(term) / 2}]
set x_ia1 $x_oa1
set x_ia2 $x_oa2
set x_x [expr {$x_boost + $width(boost) / 4}]
riser $x_ia0 $y_b [expr {$margin / 2}] 0
riser $x_ia1 $y_m $below_m 0
riser $x_ia2 $y_m $below_m 0
riser $x_x $y_m $below_m 0

# RF ports: the DC block pads out to the side edges on Metal3
set y_rfa [expr {$y_dca + $height(dcblock) / 2}]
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

# vss: band rails joined across the gaps, a rail along the bottom edge and
# straps up both side edges
set x_right [expr {-$x_left}]
box values ${x_left}um [expr {$y_b - 4}]um ${x_right}um ${y_b}um
paint m2
box values ${x_left}um ${y_m}um ${x_right}um [expr {$y_m + 3}]um
paint m2
both m2 $x_left $y_t [expr {-$width(decap) / 2 + 3}] [expr {$y_t + 3}]
both m2 $x_left [expr {$y_b - 4}] [expr {$x_left + $wire}] [expr {$y_t + 3}]
both m2 $x_tia [expr {$y_b + $height(term) - 3}] [expr {$x_tia + $width(term)}] [expr {$y_m + 3}]

# vdd: a TopMetal2 spine on the axis from the bias cell to the top edge,
# dropped onto the bias and decap rails
set y_bias_rail [expr {$y_b + $height(bias) - 1.5}]
set y_decap_rail [expr {$y_t + $height(decap) - 1.5}]
box values -2um [expr {$y_bias_rail - 1.5}]um 2um [expr {$y_jog + 3}]um
paint m2
box values -2um [expr {$y_decap_rail - 1.5}]um 2um $top_stack
paint m2
foreach y [list [expr {$y_jog + 3}] $top_stack] {
    box values -2um [expr {$y - 2}]um 2um [expr {$y + 2}]um
    paint m2
    paint m3
    paint m4
    paint m5
    paint m6
    paint m7
    box values -1.6um [expr {$y - 1.6}]um 1.6um [expr {$y + 1.6}]um
    paint via2
    paint via3
    paint via4
    paint via5
    paint via6
}
box values -2um [expr {$y_jog + 1}]um 2um ${y_top}um
paint m7

# label the ports in the order of the core's subcircuit
proc pin {name layer x1 y1 x2 y2 number} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make $number
}
proc top_pin {name x number} {
    global y_top
    pin $name m7 [expr {$x - 2}] [expr {$y_top - 2}] [expr {$x + 2}] $y_top $number
}
proc bottom_pin {name x number} {
    pin $name m7 [expr {$x - 2}] 0 [expr {$x + 2}] 2 $number
}
pin rfa m3 $x_left [expr {$y_rfa - 1.5}] [expr {$x_left + 3}] [expr {$y_rfa + 1.5}] 1
pin rfb m3 [expr {$x_right - 3}] [expr {$y_rfa - 1.5}] $x_right [expr {$y_rfa + 1.5}] 2
both m3 -11.5 0 -8.5 [expr {$y_b + 1}]
pin dir m3 8.5 0 11.5 3 3
pin iref m3 -11.5 0 -8.5 3 4
pin vdd m7 -2 [expr {$y_top - 2}] 2 $y_top 5
pin vss m2 -2 [expr {$y_b - 4}] 2 [expr {$y_b - 1}] 6
set number 7
foreach {name x} [list oa0 $x_oa0 oa1 $x_oa1 oa2 $x_oa2 oa3 $x_oa3] {
    top_pin $name $x $number
    incr number
}
foreach {name x} [list ia0 $x_ia0 ia1 $x_ia1 ia2 $x_ia2 x $x_x] {
    bottom_pin $name $x $number
    incr number
}
foreach {name x} [list y $x_x ib2 $x_ia2 ib1 $x_ia1 ib0 $x_ia0] {
    bottom_pin $name [expr {-$x}] $number
    incr number
}
foreach {name x} [list ob3 $x_oa3 ob2 $x_oa2 ob1 $x_oa1 ob0 $x_oa0] {
    top_pin $name [expr {-$x}] $number
    incr number
}

gds write core
quit -noprompt
