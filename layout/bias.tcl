# bias layout

gds readonly true
gds read devices.gds
load bias
snap internal

# Forward parts are drawn on the left and mirrored about the centre line
# for their reverse twins, so that both directions see the same layout.
set centre 54.9
set width [expr {2 * $centre}]

# rows, bottom to top: reference units and switches, iref bus, PMOS, NMOS,
# line capacitors
set height 67.13
set rail_low [expr {$height - 3}]
set iref_low 11.9
set iref_high 12.7
set pmos_y 14.1
set tap_low 15.65
set tap_high 16.05
set nmos_y 17.6
set track_low 16.9
set track_high 17.7
set tie_low 19.1
set tie_high 19.5
set cap_y 41.7
set bar_low [expr {$cap_y - 25.27}]
set bar_high [expr {$bar_low + 0.87}]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# paint a box and its mirror image
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {2 * $::centre - $x2}] $y1 [expr {2 * $::centre - $x1}] $y2
}

proc put {cell orient x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
}

# place a cell on the left and its mirror image on the right
proc twin {cell orient x y} {
    put $cell $orient $x $y
    put $cell ${orient}h [expr {2 * $::centre - $x}] $y
}

# generate the MOS devices, each with one gate bar on top
# The generator's guard ring and gate-bar Metal2 break pSD.j and M2.b, so
# both are left out and the wells and ties are drawn here.
box values 0 0 0 0
set mos "guard 0 conn_gates 1 botc 0 viagate 0 doports 0"
set cap [magic::gencell_makecell sg13g2::sg13_lv_nmos w 50 l 5 nf 2 \
    guard 0 conn_gates 1 botc 0 viasrc 0 viadrn 0 doports 0]
set switch [magic::gencell_makecell sg13g2::sg13_lv_pmos w 9 l 0.13 nf 12 {*}$mos viasrc 0 viadrn 100]
set feed [magic::gencell_makecell sg13g2::sg13_lv_pmos w 2 l 0.13 nf 4 {*}$mos viasrc 0 viadrn 100]
set inv_p [magic::gencell_makecell sg13g2::sg13_lv_pmos w 2 l 0.13 nf 2 {*}$mos viasrc 100 viadrn 100]
set inv_n [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.13 nf 1 {*}$mos viasrc 0 viadrn 100]
set clamp [magic::gencell_makecell sg13g2::sg13_lv_nmos w 5 l 0.13 nf 4 {*}$mos viasrc 0 viadrn 100]
load bias

# draw the rails and the vss straps down both edges
rect m2 0 0 $width 3
rect m2 0 $rail_low $width $height
both m1 0.1 0.4 0.45 [expr {$height - 0.08}]
both via1 0.15 0.5 0.4 2.5

# Draw the reference QR as a row of gain units: four units between two
# dummies at the pitch, ballast, strap, emitter landing and ground landing
# of the gain cells' first row, so that its emitter returns match theirs.
# unit and dummy repeat bdcell.tcl's: the strap (0.8 mA) lands on the
# ballast's top contact row through Metal1 and Metal2, 4.4 x 0.86 um, with
# an array of 20 Via1 cuts (0.04 mA a cut).
set row_v 7.4
set pitch 5.8
set slots {}
for {set k -5} {$k <= 5} {incr k 2} {lappend slots [expr {$centre + $k * $pitch / 2}]}
proc unit {u v} {
    put npn13G2 0 $u $v
    put rppd_w4u5_l0u5 0 [expr {$u - 2.25}] [expr {$v - 4.75}]
    rect m2 [expr {$u - 0.6}] [expr {$v - 4.1}] [expr {$u + 0.6}] [expr {$v - 0.785}]
    rect m1 [expr {$u - 2.23}] [expr {$v - 4.12}] [expr {$u + 2.23}] [expr {$v - 3.24}]
    rect m2 [expr {$u - 2.2}] [expr {$v - 4.1}] [expr {$u + 2.2}] [expr {$v - 3.24}]
    rect via1 [expr {$u - 2.14}] [expr {$v - 4.05}] [expr {$u + 2.14}] [expr {$v - 3.29}]
    rect via1 [expr {$u - 2.1}] [expr {$v + 1.06}] [expr {$u + 2.1}] [expr {$v + 1.85}]
}
proc dummy {u v} {
    put npn13G2 0 $u $v
    put rppd_w4u5_l0u5 0 [expr {$u - 2.25}] [expr {$v - 4.75}]
    rect m1 [expr {$u - 0.975}] [expr {$v - 3.0}] [expr {$u + 0.975}] [expr {$v + 1.26}]
    rect m1 [expr {$u - 2.23}] [expr {$v - 4.12}] [expr {$u + 2.23}] [expr {$v - 2.7}]
}
set first [lindex $slots 0]
set last [lindex $slots end]
dummy $first $row_v
foreach u [lrange $slots 1 end-1] {unit $u $row_v}
dummy $last $row_v

# tie the rings and land every ballast on the vss rail
# 2 mA (2.6 mA at fast_hot) over 35 um of Metal1 and a Via1 array. The tie
# row and the collector bus keep the gain cells' spaces from the emitter
# landings and the base plates.
rect psc [expr {$first - 3.08}] [expr {$row_v - 3.02}] [expr {$last + 3.08}] [expr {$row_v - 2.7}]
foreach u $slots {
    foreach side {-2.9 2.9} {
        set x [expr {$u + $side}]
        rect m1 [expr {$x - 0.25}] 0.2 [expr {$x + 0.25}] [expr {$row_v - 2.7}]
    }
}
rect m1 [expr {$first - 3.15}] 0.2 [expr {$last + 3.15}] [expr {$row_v - 4.88}]
rect via1 [expr {$first - 3.1}] 0.25 [expr {$last + 3.1}] 2.75

# run the base bus (rb) and the collector bus (iref) through the rings
set base_tap [expr {$first + 2.9}]
rect m1 [expr {$base_tap - 0.5}] [expr {$row_v - 1.9}] [expr {[lindex $slots end-1] + 1.85}] [expr {$row_v - 1.02}]
set bus_from [expr {[lindex $slots 1] - 2.2}]
set bus_to [expr {[lindex $slots end-1] + 2.2}]
rect m1 $bus_from [expr {$row_v + 1.01}] $bus_to [expr {$row_v + 1.9}]
rect m2 $bus_from [expr {$row_v + 1.01}] $bus_to [expr {$row_v + 2.9}]

# join the collector bus to the iref bus either side of the rt drop
foreach {x1 x2} [list $bus_from [expr {$centre - 1.5}] [expr {$centre + 1.5}] $bus_to] {
    rect m2 $x1 [expr {$row_v + 2.9}] $x2 $iref_high
}

# take rb up on Metal4 to RBR in the centre column
set rbr_x [expr {$centre - 3.0}]
set rbr_y 21.0
set rbr_l 3.15
put rppd_w0u5_l3u15 0 $rbr_x $rbr_y
set base_low [expr {$row_v - 1.9}]
set base_high [expr {$row_v - 1.02}]
foreach layer {m2 m3} {rect $layer [expr {$base_tap - 0.5}] $base_low [expr {$base_tap + 0.5}] $base_high}
foreach via {via1 via2 via3} {
    rect $via [expr {$base_tap - 0.3}] [expr {$base_low + 0.2}] [expr {$base_tap + 0.3}] [expr {$base_high - 0.2}]
}
set rb_y [expr {$rbr_y - 0.9}]
rect m4 [expr {$base_tap - 0.5}] $base_low [expr {$base_tap + 0.5}] [expr {$rb_y + 0.5}]
rect m4 [expr {$base_tap - 0.5}] [expr {$rb_y - 0.3}] [expr {$rbr_x + 0.65}] [expr {$rb_y + 0.5}]
rect m1 [expr {$rbr_x + 0.02}] [expr {$rb_y - 0.4}] [expr {$rbr_x + 0.48}] [expr {$rbr_y - 0.13}]
foreach layer {m2 m3} {rect $layer [expr {$rbr_x - 0.15}] [expr {$rb_y - 0.3}] [expr {$rbr_x + 0.65}] [expr {$rb_y + 0.5}]}
foreach via {via1 via2 via3} {
    rect $via [expr {$rbr_x + 0.05}] [expr {$rb_y - 0.1}] [expr {$rbr_x + 0.45}] [expr {$rb_y + 0.3}]
}

# bring rt from the MTR sources down under the iref bus and up on Metal4
# to the top of RBR
set rt_low 10.75
rect m1 [expr {$centre - 0.23}] $rt_low [expr {$centre + 0.23}] 12.65
foreach layer {m2 m3} {rect $layer [expr {$centre - 0.4}] $rt_low [expr {$centre + 0.4}] [expr {$rt_low + 0.8}]}
foreach via {via1 via2 via3} {
    rect $via [expr {$centre - 0.2}] [expr {$rt_low + 0.2}] [expr {$centre + 0.2}] [expr {$rt_low + 0.6}]
}
set rbr_top [expr {$rbr_y + $rbr_l + 0.13}]
set rt_y [expr {$rbr_top + 0.9}]
rect m4 [expr {$centre - 0.4}] $rt_low [expr {$centre + 0.4}] [expr {$rt_y + 0.5}]
rect m4 [expr {$rbr_x - 0.15}] [expr {$rt_y - 0.3}] [expr {$centre + 0.4}] [expr {$rt_y + 0.5}]
rect m1 [expr {$rbr_x + 0.02}] $rbr_top [expr {$rbr_x + 0.48}] [expr {$rt_y + 0.4}]
foreach layer {m2 m3} {rect $layer [expr {$rbr_x - 0.15}] [expr {$rt_y - 0.3}] [expr {$rbr_x + 0.65}] [expr {$rt_y + 0.5}]}
foreach via {via1 via2 via3} {
    rect $via [expr {$rbr_x + 0.05}] [expr {$rt_y - 0.1}] [expr {$rbr_x + 0.45}] [expr {$rt_y + 0.3}]
}

# run the iref bus and feed it from its pin
rect m2 [expr {$centre - 17.4}] $iref_low [expr {$centre + 17.4}] $iref_high
rect m3 [expr {$centre - 11.5}] 0 [expr {$centre - 8.5}] 3
rect m3 [expr {$centre - 10.3}] 3 [expr {$centre - 9.7}] $iref_high
rect via2 [expr {$centre - 10.2}] [expr {$iref_low + 0.1}] [expr {$centre - 9.8}] [expr {$iref_high - 0.1}]

# place the line switches MSF and MSR, drains up to the gate strap and
# sources down to iref
set switch_x 18.5
set switch_y [expr {$pmos_y + 1.045 - 4.545}]
twin $switch 0 $switch_x $switch_y
set strap_low 4.4
set strap_high 4.9
for {set strip 0} {$strip <= 12} {incr strip} {
    set x [expr {$switch_x - 3.06 + $strip * 0.51}]
    if {$strip % 2} {
        both m1 [expr {$x - 0.13}] $strap_low [expr {$x + 0.13}] [expr {$switch_y - 4.3}]
    } else {
        both m2 [expr {$x - 0.1}] [expr {$switch_y + 4.2}] [expr {$x + 0.1}] $bar_high
    }
}
both m1 [expr {$switch_x - 2.68}] $strap_low [expr {$switch_x + 2.68}] $strap_high
both m2 [expr {$switch_x - 2.68}] $strap_low [expr {$switch_x + 2.68}] $strap_high
both via1 [expr {$switch_x - 2.5}] [expr {$strap_low + 0.1}] [expr {$switch_x + 2.5}] [expr {$strap_high - 0.1}]
both via2 [expr {$switch_x - 2.5}] [expr {$strap_low + 0.1}] [expr {$switch_x + 2.5}] [expr {$strap_high - 0.1}]

# join the iref straps to the bus beside the reference units
set riser_x [expr {$centre - 16.9}]
both m3 [expr {$switch_x - 2.7}] [expr {$strap_low - 0.1}] [expr {$riser_x + 0.3}] [expr {$strap_high + 0.2}]
both m3 [expr {$riser_x - 0.3}] [expr {$strap_low - 0.1}] [expr {$riser_x + 0.3}] $iref_high
both via2 [expr {$riser_x - 0.2}] [expr {$iref_low + 0.1}] [expr {$riser_x + 0.2}] [expr {$iref_high - 0.1}]

# place MTR on the centre line, drains to iref, sources to rt and gate to vss
put $feed 0 $centre $pmos_y
foreach x {-1.02 0 1.02} {
    rect m2 [expr {$centre + $x - 0.1}] 12.5 [expr {$centre + $x + 0.1}] [expr {$pmos_y - 1.0}]
}
foreach x {-0.51 0.51} {
    rect m1 [expr {$centre + $x - 0.13}] 12.25 [expr {$centre + $x + 0.13}] [expr {$pmos_y - 0.9}]
}
rect m1 [expr {$centre - 0.64}] 12.25 [expr {$centre + 0.64}] 12.65
both m1 [expr {$centre + 0.9}] [expr {$pmos_y + 1.045}] [expr {$centre + 2.05}] [expr {$pmos_y + 1.205}]
both m1 [expr {$centre + 1.65}] [expr {$pmos_y + 0.9}] [expr {$centre + 2.05}] [expr {$pmos_y + 1.35}]
both via1 [expr {$centre + 1.75}] [expr {$pmos_y + 1.0}] [expr {$centre + 1.95}] [expr {$pmos_y + 1.25}]
both m2 [expr {$centre + 1.65}] [expr {$pmos_y + 0.9}] [expr {$centre + 2.05}] [expr {$tie_high - 0.05}]
both via1 [expr {$centre + 1.75}] [expr {$tie_low + 0.1}] [expr {$centre + 1.95}] [expr {$tie_high - 0.1}]

# stack each inverter's NMOS over its PMOS, MIP2 and MIN2 left, MIP and MIN right
set inverter_x [expr {$centre - 6}]
twin $inv_p 0 $inverter_x $pmos_y
twin $inv_n 180 [expr {$inverter_x - 0.255}] $nmos_y
both m2 [expr {$inverter_x - 0.1}] [expr {$pmos_y + 0.8}] [expr {$inverter_x + 0.1}] [expr {$nmos_y - 0.8}]
foreach x {-0.51 0.51} {
    both m2 [expr {$inverter_x + $x - 0.1}] [expr {$pmos_y + 0.8}] [expr {$inverter_x + $x + 0.1}] $tap_high
    both via1 [expr {$inverter_x + $x - 0.1}] [expr {$tap_low + 0.1}] [expr {$inverter_x + $x + 0.1}] [expr {$tap_high - 0.1}]
}
both m1 [expr {$inverter_x - 0.64}] [expr {$nmos_y + 0.9}] [expr {$inverter_x - 0.38}] [expr {$tie_low + 0.23}]

# join each inverter's gates on Metal2
both m1 [expr {$inverter_x + 0.4}] [expr {$pmos_y + 1.045}] [expr {$inverter_x + 1.5}] [expr {$pmos_y + 1.205}]
both m1 [expr {$inverter_x - 0.1}] [expr {$nmos_y - 1.205}] [expr {$inverter_x + 1.5}] [expr {$nmos_y - 1.045}]
foreach y [list [expr {$pmos_y + 1.125}] [expr {$nmos_y - 1.125}]] {
    both m1 [expr {$inverter_x + 1.1}] [expr {$y - 0.225}] [expr {$inverter_x + 1.5}] [expr {$y + 0.225}]
    both via1 [expr {$inverter_x + 1.2}] [expr {$y - 0.125}] [expr {$inverter_x + 1.4}] [expr {$y + 0.125}]
}
both m2 [expr {$inverter_x + 1.1}] [expr {$pmos_y + 0.9}] [expr {$inverter_x + 1.5}] [expr {$track_high + 0.1}]

# run dirbuf left and dirb right on Metal3
set turn 35.4
rect m3 [expr {$turn - 0.3}] $track_low [expr {$inverter_x + 0.3}] $track_high
rect via2 [expr {$inverter_x - 0.1}] [expr {$track_low + 0.2}] [expr {$inverter_x + 0.1}] [expr {$track_high - 0.2}]
rect m3 [expr {$inverter_x + 1.0}] $track_low [expr {$width - $turn + 0.3}] $track_high
rect via2 [expr {$inverter_x + 1.2}] [expr {$track_low + 0.2}] [expr {$inverter_x + 1.4}] [expr {$track_high - 0.2}]
rect via2 [expr {$width - $inverter_x - 0.1}] [expr {$track_low + 0.2}] [expr {$width - $inverter_x + 0.1}] [expr {$track_high - 0.2}]

# bring dir from its pin to the MIP gate
rect m3 [expr {$centre + 8.5}] 0 [expr {$centre + 11.5}] 3
rect m3 [expr {$centre + 9.7}] 3 [expr {$centre + 10.3}] [expr {$pmos_y + 1.85}]
rect m3 [expr {$width - $inverter_x - 1.6}] [expr {$pmos_y + 1.2}] [expr {$centre + 10.3}] [expr {$pmos_y + 1.85}]
rect via2 [expr {$width - $inverter_x - 1.4}] [expr {$pmos_y + 1.35}] [expr {$width - $inverter_x - 1.2}] [expr {$pmos_y + 1.7}]

# place the clamps RCF and MCF with the MCF tie
set clamp_x 33.6
set clamp_y 6.4
set rc_x 27.9
set rc_y 6.8
twin rppd_w4u_l3u5 0 $rc_x $rc_y
twin $clamp 0 $clamp_x $clamp_y
both psubdiff [expr {$clamp_x - 1.3}] 2.55 [expr {$clamp_x + 1.3}] 2.95
both psc [expr {$clamp_x - 1.1}] 2.6 [expr {$clamp_x + 1.1}] 2.9
both via1 [expr {$clamp_x - 1.0}] 2.65 [expr {$clamp_x + 1.0}] 2.85
foreach x {-0.51 0.51} {
    both m1 [expr {$clamp_x + $x - 0.13}] 2.6 [expr {$clamp_x + $x + 0.13}] [expr {$clamp_y - 2.4}]
}
both m2 [expr {$clamp_x - 1.12}] [expr {$clamp_y + 1.9}] [expr {$clamp_x + 1.12}] [expr {$clamp_y + 2.375}]
both m2 [expr {$rc_x + 3.0}] [expr {$rc_y - 0.5}] [expr {$clamp_x - 0.92}] [expr {$rc_y - 0.06}]
both via1 [expr {$rc_x + 3.1}] [expr {$rc_y - 0.38}] [expr {$rc_x + 3.8}] [expr {$rc_y - 0.18}]

# take dirbuf and dirb down to the switch and clamp gates
both m1 [expr {$switch_x + 3.0}] [expr {$pmos_y + 1.045}] [expr {$turn + 0.3}] [expr {$pmos_y + 1.205}]
both m1 [expr {$clamp_x + 0.9}] [expr {$clamp_y + 2.545}] [expr {$turn + 0.3}] [expr {$clamp_y + 2.705}]
foreach y [list [expr {$pmos_y + 1.125}] [expr {$clamp_y + 2.625}]] {
    both m1 [expr {$turn - 0.3}] [expr {$y - 0.225}] [expr {$turn + 0.3}] [expr {$y + 0.225}]
    both m2 [expr {$turn - 0.3}] [expr {$y - 0.225}] [expr {$turn + 0.3}] [expr {$y + 0.225}]
    both via1 [expr {$turn - 0.2}] [expr {$y - 0.125}] [expr {$turn + 0.2}] [expr {$y + 0.125}]
    both via2 [expr {$turn - 0.2}] [expr {$y - 0.125}] [expr {$turn + 0.2}] [expr {$y + 0.125}]
}
both m3 [expr {$turn - 0.3}] [expr {$clamp_y + 2.3}] [expr {$turn + 0.3}] $track_high

# draw the PMOS well and its vdd tap, fed at both edges on Metal3
rect nwell 0.55 [expr {$pmos_y - 1.5}] [expr {$width - 0.55}] [expr {$tap_high + 0.3}]
rect nsubdiff 0.8 $tap_low [expr {$width - 0.8}] $tap_high
rect nsc 1.0 [expr {$tap_low + 0.05}] [expr {$width - 1.0}] [expr {$tap_high - 0.05}]
both m2 0.7 [expr {$tap_low - 0.1}] 2.1 [expr {$tap_high + 0.1}]
both via1 1.1 [expr {$tap_low + 0.1}] 1.9 [expr {$tap_high - 0.1}]
both via2 1.1 [expr {$tap_low + 0.1}] 1.9 [expr {$tap_high - 0.1}]
both m3 0.6 [expr {$tap_low - 0.1}] 2.2 $height
both via2 0.8 [expr {$rail_low + 0.2}] 2.0 [expr {$height - 0.2}]

# place the line capacitors CDF and CDR upright, gate bars at the bottom
# The second pair stands 0.4 um further in, so that a substrate tie fits
# between the pairs.
set cap_x [list 6.63 18.21 30.19 41.77]
foreach x $cap_x {
    twin $cap 180 $x $cap_y
}

# tie the capacitor sources and drains to vss along the top and side edges
# Every part of each capacitor lies within 20 um of a substrate tie (the
# latch-up distance): a tie runs up each side edge, one between the pairs
# and one beside the inner capacitor, tie_clear from their Activ, so that
# none is more than 12 um from a tie.
rect m1 0.1 [expr {$height - 0.58}] [expr {$width - 0.1}] [expr {$height - 0.08}]
set cap_half 5.53   ;# half the capacitor's Activ width
set tie_clear 0.26  ;# tie Activ to capacitor Activ
set pair_tie [expr {([lindex $cap_x 1] + [lindex $cap_x 2]) / 2}]
set inner_tie [expr {[lindex $cap_x end] + $cap_half + $tie_clear + 0.2}]
both psubdiff 0.1 [expr {$cap_y - 24.9}] 0.5 [expr {$height - 0.23}]
both psc 0.15 [expr {$cap_y - 24.85}] 0.45 [expr {$height - 0.28}]
both psubdiff [expr {$pair_tie - 0.2}] [expr {$cap_y - 24.9}] [expr {$pair_tie + 0.2}] [expr {$height - 0.23}]
both psc [expr {$pair_tie - 0.15}] [expr {$cap_y - 24.85}] [expr {$pair_tie + 0.15}] [expr {$height - 0.28}]
both psubdiff [expr {$inner_tie - 0.2}] $tie_low [expr {$inner_tie + 0.2}] [expr {$height - 0.23}]
both psc [expr {$inner_tie - 0.15}] [expr {$tie_low + 0.05}] [expr {$inner_tie + 0.15}] [expr {$height - 0.28}]

# tie strip between the capacitors for the inverter NMOS and the MTR gate
rect psubdiff [expr {$inner_tie - 0.2}] $tie_low [expr {2 * $centre - $inner_tie + 0.2}] $tie_high
rect psc [expr {$inner_tie - 0.15}] [expr {$tie_low + 0.05}] [expr {2 * $centre - $inner_tie + 0.15}] [expr {$tie_high - 0.05}]
both m1 [expr {[lindex $cap_x end] + 5.25}] [expr {$tie_low + 0.05}] [expr {$centre - 7.2}] [expr {$tie_high - 0.05}]
rect m1 [expr {$centre - 1.0}] [expr {$tie_low + 0.05}] [expr {$centre + 1.0}] [expr {$height - 0.08}]

# join the gate bars into vbf and vbr and bring in the RCF top terminal
both m2 [expr {[lindex $cap_x 0] - 5.38}] $bar_low [expr {[lindex $cap_x end] + 5.38}] $bar_high
set x [expr {$rc_x + 2.49}]
both m2 [expr {$x - 0.9}] [expr {$rc_y + 3.53}] [expr {$x + 0.9}] [expr {$rc_y + 4.03}]
both via1 [expr {$x - 0.8}] [expr {$rc_y + 3.68}] [expr {$x + 0.8}] [expr {$rc_y + 3.88}]
both m2 [expr {$x - 0.3}] [expr {$rc_y + 3.53}] [expr {$x + 0.3}] $bar_high

# drop the vbf and vbr pins onto the gate straps, clear of the dirbuf turn
both m3 [expr {$centre - 21.5}] $rail_low [expr {$centre - 18.5}] $height
both m3 [expr {$centre - 21.4}] $bar_low [expr {$centre - 20.1}] $rail_low
both via2 [expr {$centre - 21.3}] [expr {$bar_low + 0.12}] [expr {$centre - 20.2}] [expr {$bar_high - 0.12}]

# place RBL up the centre column, from iref on Metal4 to the vss column
set rbl_x [expr {$centre + 2.5}]
set rbl_y 22.0
set rbl_l 36.3
put rppd_w0u5_l36u3 0 $rbl_x $rbl_y
set feed_x [expr {$rbl_x + 0.25}]
rect m2 [expr {$feed_x - 0.4}] $iref_low [expr {$feed_x + 0.4}] $iref_high
rect via2 [expr {$feed_x - 0.2}] [expr {$iref_low + 0.2}] [expr {$feed_x + 0.2}] [expr {$iref_high - 0.2}]
rect via3 [expr {$feed_x - 0.2}] [expr {$iref_low + 0.2}] [expr {$feed_x + 0.2}] [expr {$iref_high - 0.2}]
rect m3 [expr {$feed_x - 0.4}] $iref_low [expr {$feed_x + 0.4}] $iref_high
rect m4 [expr {$feed_x - 0.4}] $iref_low [expr {$feed_x + 0.4}] [expr {$rbl_y - 0.2}]
rect m1 [expr {$rbl_x + 0.02}] [expr {$rbl_y - 1.0}] [expr {$rbl_x + 0.48}] [expr {$rbl_y - 0.13}]
foreach layer {m2 m3} {
    rect $layer [expr {$feed_x - 0.4}] [expr {$rbl_y - 1.0}] [expr {$feed_x + 0.4}] [expr {$rbl_y - 0.2}]
}
foreach via {via1 via2 via3} {
    rect $via [expr {$feed_x - 0.2}] [expr {$rbl_y - 0.85}] [expr {$feed_x + 0.2}] [expr {$rbl_y - 0.4}]
}
set rbl_top [expr {$rbl_y + $rbl_l + 0.13}]
rect m1 [expr {$rbl_x + 0.02}] $rbl_top [expr {$rbl_x + 0.48}] [expr {$rbl_top + 0.8}]
rect m1 [expr {$centre + 0.9}] [expr {$rbl_top + 0.3}] [expr {$rbl_x + 0.48}] [expr {$rbl_top + 0.8}]

# lift the rails to TopMetal1 strips for the core's grid, stacking in the
# gaps of the Metal3 pins
rect m6 0 0 $width 3
rect m6 0 $rail_low $width $height
set bottom_gaps [list 3 [expr {$centre - 13}] [expr {$centre - 7}] [expr {$centre + 7}] \
    [expr {$centre + 13}] [expr {$width - 3}]]
set top_gaps [list 3 [expr {$centre - 22.5}] [expr {$centre - 17.5}] [expr {$centre + 17.5}] \
    [expr {$centre + 22.5}] [expr {$width - 3}]]
foreach {gaps y1} [list $bottom_gaps 0 $top_gaps $rail_low] {
    set y2 [expr {$y1 + 3}]
    foreach {x1 x2} $gaps {
        foreach layer {m3 m4 m5} {rect $layer $x1 [expr {$y1 + 0.2}] $x2 [expr {$y2 - 0.2}]}
        foreach via {via2 via3 via4} {
            rect $via [expr {$x1 + 0.2}] [expr {$y1 + 0.4}] [expr {$x2 - 0.2}] [expr {$y2 - 0.4}]
        }
        rect via5 [expr {$x1 + 0.4}] [expr {$y1 + 0.6}] [expr {$x2 - 0.4}] [expr {$y2 - 0.6}]
    }
}

# label the ports
set pins [list \
    iref m3 [expr {$centre - 11.5}] 0 [expr {$centre - 8.5}] 3 \
    dir m3 [expr {$centre + 8.5}] 0 [expr {$centre + 11.5}] 3 \
    vbf m3 [expr {$centre - 21.5}] [expr {$height - 3}] [expr {$centre - 18.5}] $height \
    vbr m3 [expr {$centre + 18.5}] [expr {$height - 3}] [expr {$centre + 21.5}] $height \
    vdd m6 0 $rail_low $width $height \
    vss m6 0 0 $width 3]
set number 1
foreach {name layer x1 y1 x2 y2} $pins {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $number
    incr number
}

gds write bias
quit -noprompt
