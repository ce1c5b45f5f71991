# bdcell layout

gds readonly true
gds read devices.gds
load bdcell

# Pitches and rows
set pitch 5.8
set row_in_1 7.4
set row_in_2 17.9
set row_out 28.4
set width 53.1
set height [expr {$row_out + 4.6}]
set centre 26.55
set bi_x 9.15

# Padding capacitors, each a square cmim of the kit's device cells
set cpo_size 5.46
set cpo_cell cmim_5u46
set cpi_size 3.22
set cpi_cell cmim_3u22

# Ground landing: the TopMetal1 strip and the Metal4 and Metal5 under it
set strip_top 5.0
set landing_m4 5.76
set landing_m5 5.9
set cpi_y 6.7

# Inner pin and the inward collector strap above it: 5 um of Metal3 for the
# 9.6 mA of the twelve inward units (12 at 0.8 mA, 1.9 mA/um)
set inner_half 2.5

# Base taps: bi rises on Metal3 at the left of the inward rows, bo on Metal4
# at the right of the outward row; each tap is a pad with arrays of cuts
set bi_left 8.7
set bi_right 10.85
set bo_left 45.2
set bo_right 48.5

# Ground plane and rails
# The Metal3 plane keeps the wide-metal space from other nets, and the
# rails keep rail_gap from the collector buses to hold down the sidewall
# capacitance of inner.
set wide_space 0.6
set plane_left 2.3
set plane_right 50.7
set rail_gap 0.8
set bridge_width 2.0

# Slot centres: nine outward, eight inward set half a pitch in
set out_slots {}
for {set i 0} {$i < 9} {incr i} {lappend out_slots [expr {3.35 + $i * $pitch}]}
set in_slots {}
for {set i 0} {$i < 8} {incr i} {lappend in_slots [expr {6.25 + $i * $pitch}]}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Erase one rectangle
proc clear {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    erase $layer
}

# Stack vias over one box, with each metal in pads drawn 0.1 um wider
proc stack {x1 y1 x2 y2 pads vias} {
    foreach layer $pads {
        rect $layer [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    foreach via $vias {rect $via $x1 $y1 $x2 $y2}
}

# Paint metals over a box and arrays of vias inset 0.06 um for the endcaps
proc sheet {layers vias x1 y1 x2 y2} {
    foreach layer $layers {rect $layer $x1 $y1 $x2 $y2}
    foreach via $vias {
        rect $via [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
}

# Place a device cell with its origin at x y
proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0
    select clear
}

# Place a unit with its ballast below and its emitter strap on Metal2
# The strap (0.8 mA) lands on the ballast's top contact row through a
# landing of Metal1 and Metal2, 4.4 x 0.86 um, with an array of 20 Via1
# cuts (0.04 mA a cut): the Metal1 of the contact row grows up to the
# ring's tie row less its space. bias.tcl draws its reference units the same.
proc unit {u v} {
    place npn13G2 $u $v
    place rppd_w4u5_l0u5 [expr {$u - 2.25}] [expr {$v - 4.75}]
    rect m2 [expr {$u - 0.6}] [expr {$v - 4.1}] [expr {$u + 0.6}] [expr {$v - 0.785}]
    rect m1 [expr {$u - 2.23}] [expr {$v - 4.12}] [expr {$u + 2.23}] [expr {$v - 3.24}]
    rect m2 [expr {$u - 2.2}] [expr {$v - 4.1}] [expr {$u + 2.2}] [expr {$v - 3.24}]
    rect via1 [expr {$u - 2.14}] [expr {$v - 4.05}] [expr {$u + 2.14}] [expr {$v - 3.29}]
    rect via1 [expr {$u - 2.1}] [expr {$v + 1.06}] [expr {$u + 2.1}] [expr {$v + 1.85}]
}

# Place a dummy unit with every terminal and both ballast ends on vss
proc dummy {u v} {
    place npn13G2 $u $v
    place rppd_w4u5_l0u5 [expr {$u - 2.25}] [expr {$v - 4.75}]
    rect m1 [expr {$u - 0.975}] [expr {$v - 3.0}] [expr {$u + 0.975}] [expr {$v + 1.26}]
    rect m1 [expr {$u - 2.23}] [expr {$v - 4.12}] [expr {$u + 2.23}] [expr {$v - 2.7}]
}

# Draw a row of units between two dummies, with its buses
proc row {slots v base_from base_to} {
    set first [lindex $slots 0]
    set last [lindex $slots end]
    dummy $first $v
    foreach u [lrange $slots 1 end-1] {unit $u $v}
    dummy $last $v

    # tie the shared rings along their bottom edge down to the ground bus
    # The tie row keeps 0.22 um from the emitter landings below it, the
    # Metal1 space beside a line wider than 0.3 um.
    rect psc [expr {$first - 3.08}] [expr {$v - 3.02}] [expr {$last + 3.08}] [expr {$v - 2.7}]
    rect m1 [expr {$first - 3.15}] [expr {$v - 5.6}] [expr {$last + 3.15}] [expr {$v - 4.88}]
    foreach u $slots {
        foreach side {-2.9 2.9} {
            set x [expr {$u + $side}]
            rect m1 [expr {$x - 0.25}] [expr {$v - 5.6}] [expr {$x + 0.25}] [expr {$v - 2.7}]
        }
    }

    # run base and collector buses through the rings
    set bus_from [expr {[lindex $slots 1] - 2.2}]
    set bus_to [expr {[lindex $slots end-1] + 2.2}]
    rect m1 $base_from [expr {$v - 1.9}] $base_to [expr {$v - 1.02}]
    # The collector bus keeps 0.24 um of Metal2 space from the units' base
    # plates, the space beside a line wider than 0.39 um.
    rect m1 $bus_from [expr {$v + 1.01}] $bus_to [expr {$v + 1.9}]
    rect m2 $bus_from [expr {$v + 1.01}] $bus_to [expr {$v + 2.9}]
}

# Draw a row's ground rail under its ballasts
# The Metal1 bus grows down towards the row below and meets a Metal2 rail
# through Via1 along the whole row, so that every ballast has 48 cuts
# of its own (0.02 mA a cut).
proc rail {slots v below} {
    global rail_gap
    set from [expr {[lindex $slots 0] - 3.15}]
    set to [expr {min([lindex $slots end] + 3.15, 51.0)}]
    set m2_bottom [expr {$below + 2.9 + $rail_gap}]
    rect m1 $from [expr {$below + 1.9 + $rail_gap}] $to [expr {$v - 4.88}]
    rect m2 1.94 $m2_bottom 51.01 [expr {$v - 4.36}]
    rect via1 [expr {max($from, 1.94) + 0.05}] [expr {$m2_bottom + 0.05}] [expr {$to - 0.05}] [expr {$v - 4.93}]
}

# Draw the Metal3 ground plane from the bottom rail to the outward rail
# It takes the second inward row (4.8 mA) and the outward row (5.6 mA) down
# to the landing at about 0.2 mA/um. Its holes are cut before any via is
# drawn, because erasing Metal3 would also take the vias of bi and inner.
rect m3 $plane_left 0 $plane_right [expr {$row_out - 4.36}]
set hole_top [expr {$row_in_2 + 2.9 + $wide_space}]
clear m3 [expr {$centre - $inner_half - $wide_space}] 0 [expr {$centre + $inner_half + $wide_space}] $hole_top
clear m3 [expr {$bi_left - $wide_space}] [expr {$row_in_1 - 1.9 - $wide_space}] \
    [expr {$bi_right + $wide_space}] [expr {$row_in_2 + 0.6 + $wide_space}]

# Keep the plane off the inward collector buses but for four bridges
# Each bridge carries up to 0.65 mA with one device on, 1.3 mA (0.65 mA/um)
# with both.
foreach v [list $row_in_1 $row_in_2] bridges {{14.95 20.75 32.35 38.15} {14.95 20.75 32.35 35.6}} {
    clear m3 [expr {[lindex $in_slots 1] - 2.2 - $rail_gap}] [expr {$v + 1.0 - $rail_gap}] \
        [expr {[lindex $in_slots end-1] + 2.2 + 0.24}] [expr {$v + 2.9 + $rail_gap}]
    foreach x $bridges {
        rect m3 [expr {$x - $bridge_width / 2}] [expr {$v + 1.0 - $rail_gap}] \
            [expr {$x + $bridge_width / 2}] [expr {$v + 2.9 + $rail_gap}]
    }
}

# Draw the bottom rail
rect m2 0 0 $width 3.0

# Draw the inward device as two rows of six, base tapped at the left
# Each row's base bus widens at the tap into a pad under the bi riser, with
# 20 cuts of Via1 and of Via2.
foreach v [list $row_in_1 $row_in_2] {
    row $in_slots $v $bi_left [expr {[lindex $in_slots end-1] + 1.85}]
    sheet {m1 m2 m3} {via1 via2} $bi_left [expr {$v - 1.9}] $bi_right [expr {$v + 0.6}]
}

# Draw the outward device as one row of seven, base tapped at the right
# The tap is a pad up to Metal4 with 35 cuts of Via1, Via2 and Via3.
row $out_slots $row_out [expr {[lindex $out_slots 1] - 1.85}] $bo_right
sheet {m1 m2 m3 m4} {via1 via2 via3} $bo_left [expr {$row_out - 1.9}] $bo_right [expr {$row_out + 0.6}]

# Draw the rails of the second inward row (4.8 mA) and the outward row
# (5.6 mA), each handing its units down to the plane where they sit
rail $in_slots $row_in_2 $row_in_1
rail $out_slots $row_out $row_in_2

# Land the first inward row (4.8 mA) straight on the bottom rail
# Each ballast has about 60 Via1 cuts of its own.
set from [expr {[lindex $in_slots 0] - 3.15}]
set to [expr {[lindex $in_slots end] + 3.15}]
rect m1 $from 0.2 $to [expr {$row_in_1 - 4.88}]
rect via1 [expr {$from + 0.05}] 0.25 [expr {$to - 0.05}] [expr {$row_in_1 - 4.93}]

# Draw the Metal2 straps at both ends of the rows, under the plane
# They run beside the collector buses from the bottom rail to the outward
# rail, 6.5 um and 7.5 um wide, and carry up to 2.3 mA (0.36 mA/um) with
# both devices on.
rect m2 1.94 0 8.41 [expr {$row_out - 4.36}]
rect m2 43.49 0 51.01 [expr {$row_out - 4.36}]

# Join the straps and rails to the plane
rect via2 2.35 0.05 8.0 [expr {$row_out - 4.41}]
rect via2 43.54 0.05 50.65 [expr {$row_out - 4.41}]
set bi_hole_left [expr {$bi_left - $wide_space - 0.05}]
set bi_hole_right [expr {$bi_right + $wide_space + 0.05}]
set inner_hole_left [expr {$centre - $inner_half - $wide_space - 0.05}]
set inner_hole_right [expr {$centre + $inner_half + $wide_space + 0.05}]
set y1 [expr {$row_in_1 + 2.9 + $rail_gap + 0.05}]
set y2 [expr {$row_in_2 - 4.41}]
rect via2 $bi_hole_right $y1 $inner_hole_left $y2
rect via2 $inner_hole_right $y1 43.54 $y2
rect via2 8.0 [expr {$row_in_2 + 2.9 + $rail_gap + 0.05}] 43.54 [expr {$row_out - 4.41}]

# Stack the bottom rail up to the TopMetal1 strip
# All 15.2 mA of both devices crosses these arrays of over 1,000 cuts each
# (0.015 mA a cut) and 310 TopVia1 cuts (0.05 mA a cut). The strip takes
# it at 3 mA/um at most. Metal4 stays off the inner pin.
rect via2 8.0 0.05 $inner_hole_left 2.95
rect via2 $inner_hole_right 0.05 43.54 2.95
rect m4 0 0 $width $landing_m4
clear m4 [expr {$centre - $inner_half - 0.24}] 0 [expr {$centre + $inner_half + 0.24}] $landing_m4
rect via3 [expr {$plane_left + 0.05}] 0.05 $bi_hole_left [expr {$landing_m4 - 0.05}]
rect via3 $bi_hole_left 0.05 $bi_hole_right [expr {$row_in_1 - 1.9 - $wide_space - 0.05}]
rect via3 $bi_hole_right 0.05 $inner_hole_left [expr {$landing_m4 - 0.05}]
rect via3 $inner_hole_right 0.05 [expr {$plane_right - 0.05}] [expr {$landing_m4 - 0.05}]
rect m5 0 0 $width $landing_m5
rect via4 0.05 0.05 [expr {$centre - $inner_half - 0.29}] [expr {$landing_m4 - 0.05}]
rect via4 [expr {$centre + $inner_half + 0.29}] 0.05 [expr {$width - 0.05}] [expr {$landing_m4 - 0.05}]
rect m6 0 0 $width $strip_top
rect via5 0.32 0.32 [expr {$width - 0.32}] [expr {$strip_top - 0.32}]

# Take the inward collectors down to the inner pin
# The strap takes row 2's 4.8 mA down to row 1 and both rows' 9.6 mA on to
# the pin, on 5 um of Metal3 (1.9 mA/um), in a hole of the plane 6.2 um
# wide. Each row's collector bus joins it through 40 Via2 cuts (0.12 mA a
# cut).
rect m3 [expr {$centre - $inner_half}] 0 [expr {$centre + $inner_half}] [expr {$row_in_2 + 2.9}]
foreach v [list $row_in_1 $row_in_2] {
    rect via2 [expr {$centre - $inner_half + 0.05}] [expr {$v + 1.05}] \
        [expr {$centre + $inner_half - 0.05}] [expr {$v + 2.85}]
}

# Take the outward collectors up to the outer pin
# The collector bus (5.6 mA) rises through 84 Via2 cuts (0.07 mA a cut)
# into a Metal3 hub 4.6 um tall (1.2 mA/um) that runs into the 3 um pin
# (1.9 mA/um). The vias stay beside the pin square, because Magic trims a
# pin label that covers a via.
set hub_left 15.0
set hub_right [expr {$centre - 1.55}]
set hub_low [expr {$row_out - 0.4}]
set hub_high 32.6
rect m3 $hub_left $hub_low [expr {$centre + 1.5}] $hub_high
rect m3 [expr {$centre - 1.5}] $hub_low [expr {$centre + 1.5}] $height
rect via2 [expr {$hub_left + 0.1}] [expr {$row_out + 1.05}] [expr {$hub_right - 0.1}] [expr {$row_out + 2.85}]

# Run bi up from both base taps to CCI
# The riser is 0.95 um of Metal3 beside the first row's collector bus and
# 2.15 um above it.
rect m3 $bi_left [expr {$row_in_1 - 1.9}] [expr {$bi_x + 0.5}] [expr {$row_in_2 - 1.9}]
rect m3 $bi_left [expr {$row_in_1 + 3.2}] $bi_right [expr {$row_in_2 - 1.9}]

# Place the capacitors over the rows
# A Via4 must stay 0.81 um from the MIM edge, so each bottom plate leaves
# through a Metal5 tab and each top plate through a TopMetal1 tab onto its
# own Metal5 island, and every stack is an array.

# CCI: bottom plate onto bi
# The bottom plate's tab below the square comes down through 88 Via4 cuts
# onto a Metal4 pad, and 16 Via3 cuts take it to the second row's tap. RBI
# stands under the pad's left end. Magic roots the net's resistance
# network at RBI's base-side terminal and lumps every base there, so the
# stack from the tab down to RBI's head is the whole base path.
place cmim_12u86 0.9 [expr {$row_out - 9.2}]
set tab_low [expr {$row_in_2 - 1.6}]
rect m5 0.3 $tab_low $bi_right [expr {$row_out - 9.7}]
rect via4 0.36 [expr {$tab_low + 0.1}] [expr {$bi_right - 0.06}] [expr {$row_out - 10.05}]
rect m4 0.9 [expr {$tab_low - 0.8}] $bi_right [expr {$row_out - 9.95}]
rect via3 [expr {$bi_left + 0.06}] [expr {$tab_low + 0.1}] [expr {$bi_right - 0.06}] [expr {$row_out - 10.05}]

# CCI and CPO: top plates to outer
# A TopMetal1 bar joins both plates over a Metal5 island beside CCI, and
# arrays of 33 TopVia1 cuts and 189 Via4 and Via3 cuts take it down onto
# the hub.
set bar_low [expr {$row_out - 0.2}]
set bar_high [expr {$row_out + 3.0}]
rect m6 13.0 $bar_low 30.0 $bar_high
rect m5 $hub_left $hub_low $hub_right $hub_high
rect via5 [expr {$hub_left + 0.1}] [expr {$bar_low + 0.32}] [expr {$hub_right - 0.1}] [expr {$bar_high - 0.32}]
rect m4 $hub_left $hub_low $hub_right $hub_high
rect via4 [expr {$hub_left + 0.1}] [expr {$hub_low + 0.1}] [expr {$hub_right - 0.1}] [expr {$hub_high - 0.1}]
rect via3 [expr {$hub_left + 0.1}] [expr {$hub_low + 0.1}] [expr {$hub_right - 0.1}] [expr {$hub_high - 0.1}]

# CPO: bottom plate down to the outward rail
# It hangs from the top edge, so that a smaller square keeps its overlap
# with the bar.
set cpo_y [expr {$row_out + 3.7 - $cpo_size}]
place $cpo_cell 29.1 $cpo_y
rect m5 30.0 [expr {$row_out - 5.65}] 30.8 [expr {$cpo_y - 0.5}]
stack 30.1 [expr {$row_out - 5.55}] 30.7 [expr {$row_out - 5.25}] {m4} {via4 via3}

# CCO: bottom plate onto bo
# A Metal5 tab above the square comes down through 42 Via4 cuts onto a
# Metal4 pad that runs up to the outward row's base tap. A second tab on the
# right of the square carries RBO's stack, where Magic roots the net.
place cmim_7u25 39.5 [expr {$row_in_2 - 4.4}]
rect m5 $bo_left [expr {$row_in_2 + 3.1}] $bo_right [expr {$row_out - 3.9}]
rect via4 [expr {$bo_left + 0.06}] [expr {$row_out - 6.8}] [expr {$bo_right - 0.06}] [expr {$row_out - 4.0}]
rect m4 $bo_left [expr {$row_out - 6.9}] $bo_right [expr {$row_out + 0.6}]

# CPI and CCO: top plates to inner
# CPI keeps its right edge and sits above the strip by the TopMetal1 space,
# and the kit draws the plate's TopMetal1 up to 0.02 um outside a small
# square, which cpi_y allows for. A TopMetal1 spine over the inner strap,
# the TopMetal1 space clear of CPI's plate, takes CPI's tab and CCO's, and
# 39 TopVia1 cuts take it onto a Metal5 island. Via4 (155 cuts) and Via3
# (196 cuts) take it down to the strap between the bias tracks and above
# them.
set cpi_x [expr {24.1 - $cpi_size}]
place $cpi_cell $cpi_x $cpi_y
rect m5 [expr {$cpi_x - 0.6}] [expr {$landing_m5 - 0.2}] [expr {$cpi_x + $cpi_size + 0.6}] 7.0
set spine_left 25.5
set spine_right 29.4
rect m6 23.0 8.0 $spine_right 13.0
rect m6 $spine_left 8.0 $spine_right 19.6
rect m6 $spine_left 16.0 40.6 19.6
rect m5 25.0 8.0 29.0 20.0
rect via5 25.82 8.4 28.9 19.1
foreach {low high} {8.3 9.7 12.3 20.0} {
    rect m4 [expr {$centre - $inner_half + 0.05}] $low 29.0 $high
    rect via4 25.06 [expr {$low + 0.06}] 28.94 [expr {$high - 0.06}]
    rect via3 [expr {$centre - $inner_half + 0.11}] [expr {$low + 0.06}] 28.94 [expr {$high - 0.06}]
}

# Notch the ground straps and plane beside the base resistors
# Via2 is erased first, so that no contact is left to bring its metals back.
# The left strap narrows to 5.3 um and the right one to 6.6 um there.
foreach {x1 y1 x2 y2} {1.94 14.06 3.1 20.59  50.06 9.96 51.01 20.59} {
    foreach layer {via2 m2} {clear $layer $x1 $y1 $x2 $y2}
}
foreach {x1 y1 x2 y2} {2.3 13.7 3.46 20.95  49.7 9.6 50.7 20.95} {
    foreach layer {via2 m3} {clear $layer $x1 $y1 $x2 $y2}
}

# Place RBI in the left margin, base head under the CCI tab
# The pad carries 60 cuts each of Via1, Via2 and Via3 under the tab's Via4.
# Extracted from CCI's plate to the head: 3.3 ohm, of which 3.2 ohm is the
# head's own six-cut contact bar.
set rbi_x 0.4
set rbi_y 11.87
place rppd_w2u_l2u3 $rbi_x $rbi_y
sheet {m1 m2 m3 m4} {via1 via2 via3} 0.2 [expr {$rbi_y + 2.43}] 2.86 20.35

# Take RBI's other end down to bias_in
# 6 cuts each of Via1 and Via2, 9 of Via3, 7.9 ohm from the track to RBI
# with the contact bar.
rect m1 0.3 [expr {$rbi_y - 0.97}] [expr {$rbi_x + 1.98}] [expr {$rbi_y - 0.13}]
stack 0.4 [expr {$rbi_y - 0.87}] 1.6 [expr {$rbi_y - 0.23}] {m2} {via1 via2}
rect m3 0.3 6.2 1.7 [expr {$rbi_y - 0.13}]
stack 0.4 6.3 1.6 7.7 {} {via3}

# Place RBO in the right margin, base head at a tab off CCO's right edge
# The Metal5 tab carries 110 Via4 cuts, kept 0.81 um from the MIM edge, and
# the pad 50 cuts each of Via1, Via2 and Via3. Extracted from CCO's plate to
# the head: 3.3 ohm, of which 3.2 ohm is the contact bar.
set rbo_x 50.72
set rbo_y 11.3
place rppd_w2u_l4u15 $rbo_x $rbo_y
set head [expr {$rbo_y + 4.28}]
sheet {m1 m2 m3 m4} {via1 via2 via3} 50.3 $head 53.0 20.35
rect m5 47.0 $head 53.0 20.35
sheet {m4} {via4} 47.5 $head 53.0 20.35

# Drop RBO's other end onto bias_out
# 8 cuts each of Via1, Via2 and Via3, 7.0 ohm from the track to RBO with
# the contact bar.
rect m1 [expr {$rbo_x + 0.02}] [expr {$rbo_y - 1.1}] [expr {$rbo_x + 1.98}] [expr {$rbo_y - 0.13}]
stack 50.9 [expr {$rbo_y - 1.0}] 52.4 [expr {$rbo_y - 0.23}] {m2 m3} {via1 via2 via3}

# Draw the bias tracks across the whole cell
rect m4 0 6.0 $width 8.0
rect m4 0 10.0 $width 12.0

# Label the pins in the schematic's order
box values [expr {$centre - 1.5}] [expr {$height - 3.0}] [expr {$centre + 1.5}] $height
label outer c m3
port make 1
box values [expr {$centre - $inner_half}] 0 [expr {$centre + $inner_half}] 3.0
label inner c m3
port make 2
box values 0 6.0 $width 8.0
label bias_in c m4
port make 3
box values 0 10.0 $width 12.0
label bias_out c m4
port make 4
box values 0 0 $width $strip_top
label vss c m6
port make 5

gds write bdcell
quit -noprompt
