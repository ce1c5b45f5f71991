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
set bo_x 46.85

# Padding capacitors, each a square cmim of the kit's device cells
set cpo_size 8.11
set cpo_cell cmim_8u11
set cpi_size 8.11
set cpi_cell cmim_8u11

# Ground landing: the TopMetal1 strip and the Metal4 and Metal5 under it
set strip_top 5.0
set landing_m4 5.76
set landing_m5 5.9
set cpi_y 6.7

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

# Place a device cell with its origin at x y
proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0
    select clear
}

# Place a unit with its ballast below and its emitter strap on Metal2
proc unit {u v} {
    place npn13G2 $u $v
    place rppd_w4u5_l0u5 [expr {$u - 2.25}] [expr {$v - 4.75}]
    rect m2 [expr {$u - 0.6}] [expr {$v - 4.12}] [expr {$u + 0.6}] [expr {$v - 0.785}]
    rect via1 [expr {$u - 0.6}] [expr {$v - 4.12}] [expr {$u + 0.6}] [expr {$v - 3.82}]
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
    rect psc [expr {$first - 3.08}] [expr {$v - 3.06}] [expr {$last + 3.08}] [expr {$v - 2.7}]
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
    rect m1 $bus_from [expr {$v + 1.01}] $bus_to [expr {$v + 1.9}]
    rect m2 $bus_from [expr {$v + 1.0}] $bus_to [expr {$v + 2.9}]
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
clear m3 [expr {$centre - 1.5 - $wide_space}] 0 [expr {$centre + 1.5 + $wide_space}] $hole_top
clear m3 [expr {$bi_x - 0.5 - $wide_space}] [expr {$row_in_1 - 1.9 - $wide_space}] \
    [expr {$bi_x + 0.5 + $wide_space}] [expr {$row_out - 10.1 + $wide_space}]
clear m3 $plane_left [expr {8.2 - $wide_space}] [expr {$bi_x + 0.5 + $wide_space}] [expr {9.1 + $wide_space}]
clear m3 [expr {37.84 - $wide_space}] [expr {$row_in_2 + 1.31 - $wide_space}] [expr {38.66 + $wide_space}] \
    [expr {$row_in_2 + 2.13 + $wide_space}]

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
foreach v [list $row_in_1 $row_in_2] {
    row $in_slots $v [expr {$bi_x - 0.5}] [expr {[lindex $in_slots end-1] + 1.85}]
    stack [expr {$bi_x - 0.5}] [expr {$v - 1.9}] [expr {$bi_x + 0.5}] [expr {$v - 1.02}] {} {via1 via2}
}

# Draw the outward device as one row of seven, base tapped at the right
row $out_slots $row_out [expr {[lindex $out_slots 1] - 1.85}] [expr {$bo_x + 0.5}]
stack [expr {$bo_x - 0.5}] [expr {$row_out - 1.9}] [expr {$bo_x + 0.5}] [expr {$row_out - 1.02}] {} {via1 via2 via3}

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
foreach {x1 x2} {2.35 8.0} {
    rect via2 $x1 0.05 $x2 [expr {8.2 - $wide_space - 0.05}]
    rect via2 $x1 [expr {9.1 + $wide_space + 0.05}] $x2 [expr {$row_out - 4.41}]
}
rect via2 43.54 0.05 50.65 [expr {$row_out - 4.41}]
set bi_hole_left [expr {$bi_x - 0.5 - $wide_space - 0.05}]
set bi_hole_right [expr {$bi_x + 0.5 + $wide_space + 0.05}]
set inner_hole_left [expr {$centre - 1.5 - $wide_space - 0.05}]
set inner_hole_right [expr {$centre + 1.5 + $wide_space + 0.05}]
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
clear m4 [expr {$centre - 1.74}] 0 [expr {$centre + 1.74}] $landing_m4
rect via3 [expr {$plane_left + 0.05}] 0.05 $bi_hole_left [expr {$landing_m4 - 0.05}]
rect via3 $bi_hole_left 0.05 $bi_hole_right [expr {$row_in_1 - 1.9 - $wide_space - 0.05}]
rect via3 $bi_hole_right 0.05 $inner_hole_left [expr {$landing_m4 - 0.05}]
rect via3 $inner_hole_right 0.05 [expr {$plane_right - 0.05}] [expr {$landing_m4 - 0.05}]
rect m5 0 0 $width $landing_m5
rect via4 0.05 0.05 [expr {$centre - 1.79}] [expr {$landing_m4 - 0.05}]
rect via4 [expr {$centre + 1.79}] 0.05 [expr {$width - 0.05}] [expr {$landing_m4 - 0.05}]
rect m6 0 0 $width $strip_top
rect via5 0.32 0.32 [expr {$width - 0.32}] [expr {$strip_top - 0.32}]

# Take the inward collectors down to the inner pin
rect m3 [expr {$centre - 1.5}] 0 [expr {$centre + 1.5}] [expr {$row_in_2 + 2.9}]
foreach v [list $row_in_1 $row_in_2] {
    rect via2 [expr {$centre - 1.45}] [expr {$v + 1.05}] [expr {$centre + 1.45}] [expr {$v + 2.85}]
}

# Take the outward collectors up to the outer pin
# The via2 tap sits beside the pin square, because Magic trims a pin label
# that covers a via.
rect m3 [expr {$centre - 1.5}] [expr {$row_out + 1.0}] [expr {$centre + 1.5}] $height
rect m3 21.3 [expr {$row_out + 1.0}] [expr {$centre - 1.5}] [expr {$row_out + 3.1}]
rect via2 21.35 [expr {$row_out + 1.05}] 24.95 [expr {$row_out + 2.85}]

# Run bi up from both base taps to CCI
rect m3 [expr {$bi_x - 0.5}] [expr {$row_in_1 - 1.9}] [expr {$bi_x + 0.5}] [expr {$row_out - 10.1}]

# Place RBI between the bias_in track and bi
place rppd_w0u595_l0u5 1.0 7.3
rect m1 1.0 6.6 1.6 7.17
stack 1.0 6.6 1.6 7.17 {m2 m3} {via1 via2 via3}
rect m1 1.0 7.93 1.6 8.9
stack 1.0 8.3 1.6 8.9 {m2} {via1 via2}
rect m3 0.9 8.2 [expr {$bi_x + 0.5}] 9.1

# Place RBO beside the inward rows, between the bias_out track and bo
place rppd_w0u5_l0u85 51.4 [expr {$row_out - 7.8}]
rect m1 51.3 [expr {$row_out - 8.6}] 52.0 [expr {$row_out - 7.93}]
stack 51.35 [expr {$row_out - 8.55}] 51.95 [expr {$row_out - 7.98}] {m2} {via1 via2}
rect m3 51.3 10.3 52.0 [expr {$row_out - 7.93}]
stack 51.35 10.45 51.95 11.55 {} {via3}
rect m1 51.3 [expr {$row_out - 6.82}] 52.0 [expr {$row_out - 6.15}]
stack 51.35 [expr {$row_out - 6.77}] 51.95 [expr {$row_out - 6.2}] {m2} {via1 via2}
rect m3 51.3 [expr {$row_out - 6.82}] 52.0 [expr {$row_out - 5.2}]
stack 51.35 [expr {$row_out - 5.75}] 51.95 [expr {$row_out - 5.25}] {} {via3}

# Run bo on Metal4 from CCO and RBO up to the base tap, over the outward rail
rect m4 [expr {$bo_x - 0.5}] [expr {$row_out - 5.8}] 52.0 [expr {$row_out - 5.2}]
rect m4 [expr {$bo_x - 0.5}] [expr {$row_out - 5.8}] [expr {$bo_x + 0.5}] [expr {$row_out - 1.02}]

# Place the capacitors over the rows
# A Via4 must stay 0.81 um from the MIM edge, so each bottom plate leaves
# through a Metal5 tab and each top plate through a TopMetal1 tab onto its
# own Metal5 island.

# CCI: bottom plate onto bi, top plate to outer
place cmim_12u86 0.9 [expr {$row_out - 9.2}]
rect m5 8.55 [expr {$row_out - 10.75}] 9.75 [expr {$row_out - 9.7}]
stack [expr {$bi_x - 0.5}] [expr {$row_out - 10.65}] [expr {$bi_x + 0.5}] [expr {$row_out - 10.1}] {m4} {via4 via3}
rect m6 12.3 [expr {$row_out + 1.7}] 15.6 [expr {$row_out + 3.34}]
rect m5 14.6 [expr {$row_out + 2.2}] 15.3 [expr {$row_out + 2.9}]
stack 14.64 [expr {$row_out + 2.24}] 15.26 [expr {$row_out + 2.86}] {m4} {via5 via4 via3}
rect m3 14.5 [expr {$row_out + 2.1}] [expr {$centre - 1.5}] [expr {$row_out + 3.0}]

# CPO: top plate to outer, bottom plate down to the outward rail
# It hangs from the top edge, so that a smaller square keeps its tab. The
# tab stays 0.6 um below the top of the square, where the kit draws the
# plate's TopMetal1 inset by up to 0.5 um.
set cpo_y [expr {$row_out + 3.7 - $cpo_size}]
place $cpo_cell 29.1 $cpo_y
rect m6 26.8 [expr {$row_out + 1.4}] 30.0 [expr {$row_out + 3.04}]
rect m5 27.1 [expr {$row_out + 1.9}] 27.8 [expr {$row_out + 2.6}]
stack 27.14 [expr {$row_out + 1.94}] 27.76 [expr {$row_out + 2.56}] {m4} {via5 via4 via3}
rect m5 30.0 [expr {$row_out - 5.65}] 30.8 [expr {$cpo_y - 0.5}]
stack 30.1 [expr {$row_out - 5.55}] 30.7 [expr {$row_out - 5.25}] {m4} {via4 via3}

# CCO: top plate to inner on the second row's collector bus, bottom plate
# onto bo
place cmim_7u25 39.5 [expr {$row_in_2 - 4.4}]
rect m6 37.62 [expr {$row_in_2 + 0.9}] 41.0 [expr {$row_in_2 + 2.54}]
rect m5 37.9 [expr {$row_in_2 + 1.37}] 38.6 [expr {$row_in_2 + 2.07}]
stack 37.94 [expr {$row_in_2 + 1.41}] 38.56 [expr {$row_in_2 + 2.03}] {m4 m3} {via5 via4 via3 via2}
rect m5 46.25 [expr {$row_in_2 + 3.3}] 47.45 [expr {$row_out - 5.1}]
stack [expr {$bo_x - 0.5}] [expr {$row_out - 5.75}] [expr {$bo_x + 0.5}] [expr {$row_out - 5.2}] {m4} {via4}

# CPI: top plate to inner, bottom plate joined to the landing Metal5
# It keeps its right edge and sits above the strip by the TopMetal1 space,
# and its Via4 below stay 0.81 um from its MIM. The kit draws the plate's
# TopMetal1 up to 0.02 um outside a small square, which cpi_y allows for.
set cpi_x [expr {24.1 - $cpi_size}]
place $cpi_cell $cpi_x $cpi_y
rect m5 [expr {$cpi_x - 0.6}] [expr {$landing_m5 - 0.2}] [expr {$cpi_x + $cpi_size + 0.6}] 7.0
rect m6 23.0 8.2 26.2 9.84
rect m5 25.21 8.67 25.91 9.37
stack 25.25 8.71 25.87 9.33 {m4} {via5 via4 via3}

# Draw the bias tracks across the whole cell
rect m4 0 6.0 $width 8.0
rect m4 0 10.0 $width 12.0

# Label the pins in the schematic's order
box values [expr {$centre - 1.5}] [expr {$height - 3.0}] [expr {$centre + 1.5}] $height
label outer c m3
port make 1
box values [expr {$centre - 1.5}] 0 [expr {$centre + 1.5}] 3.0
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
