# bdcell layout

gds readonly true
gds read devices.gds
load bdcell

# Pitches and rows
set pitch 5.8
set row_in_1 7.4
set row_in_2 16.9
set row_out 26.4
set width 53.1
set height 31.0
set centre 26.55
set bi_x 9.15
set bo_x 46.85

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

# Draw the ground rail
rect m2 0 0 $width 3.0

# Draw the inward device as two rows of six, base tapped at the left
foreach v [list $row_in_1 $row_in_2] {
    row $in_slots $v [expr {$bi_x - 0.5}] [expr {[lindex $in_slots end-1] + 1.85}]
    stack [expr {$bi_x - 0.5}] [expr {$v - 1.9}] [expr {$bi_x + 0.5}] [expr {$v - 1.02}] {} {via1 via2}
}

# Draw the outward device as one row of seven, base tapped at the right
row $out_slots $row_out [expr {[lindex $out_slots 1] - 1.85}] [expr {$bo_x + 0.5}]
stack [expr {$bo_x - 0.5}] [expr {$row_out - 1.9}] [expr {$bo_x + 0.5}] [expr {$row_out - 1.02}] {} {via1 via2}

# Join the row ground buses to the rail
# The first row's bus lies under the rail. The row sits high enough for
# its emitter straps to clear the rail on Metal2.
rect via1 3.2 [expr {$row_in_1 - 5.55}] 49.9 [expr {$row_in_1 - 4.93}]
foreach x {3.85 48.25} {
    rect m2 $x 0 [expr {$x + 1.0}] [expr {$row_out - 4.88}]
    foreach v [list $row_in_2 $row_out] {
        rect via1 $x [expr {$v - 5.55}] [expr {$x + 1.0}] [expr {$v - 4.93}]
    }
}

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
rect m3 [expr {$bi_x - 0.5}] [expr {$row_in_1 - 1.9}] [expr {$bi_x + 0.5}] 16.3

# Place RBI between the bias_in track and bi
place rppd_w0u595_l0u5 1.0 7.3
rect m1 1.0 6.6 1.6 7.17
stack 1.0 6.6 1.6 7.17 {m2 m3} {via1 via2 via3}
rect m1 1.0 7.93 1.6 8.9
stack 1.0 8.3 1.6 8.9 {m2} {via1 via2}
rect m3 0.9 8.2 [expr {$bi_x + 0.5}] 9.1

# Place RBO beside the inward rows, between the bias_out track and bo
place rppd_w0u5_l0u85 51.4 18.6
rect m1 51.3 17.8 52.0 18.47
stack 51.35 17.85 51.95 18.42 {m2} {via1 via2}
rect m3 51.3 10.3 52.0 18.47
stack 51.35 10.45 51.95 11.55 {} {via3}
rect m1 51.3 19.58 52.0 20.25
stack 51.35 19.63 51.95 20.2 {m2} {via1 via2}
rect m3 51.3 19.58 52.0 21.2

# Run bo from CCO and RBO up to the base tap
rect m3 [expr {$bo_x - 0.5}] 20.6 52.0 21.2
rect m3 [expr {$bo_x - 0.5}] 20.6 [expr {$bo_x + 0.5}] [expr {$row_out - 1.02}]

# Place the capacitors over the rows
# A Via4 must stay 0.81 um from the MIM edge, so each bottom plate leaves
# through a Metal5 tab and each top plate through a TopMetal1 tab onto its
# own Metal5 island.

# CCI: bottom plate onto bi, top plate to outer
place cmim_12u86 0.9 17.2
rect m5 8.55 15.65 9.75 16.7
stack [expr {$bi_x - 0.5}] 15.75 [expr {$bi_x + 0.5}] 16.3 {m4} {via4 via3}
rect m6 12.3 28.1 15.6 29.74
rect m5 14.6 28.6 15.3 29.3
stack 14.64 28.64 15.26 29.26 {m4} {via5 via4 via3}
rect m3 14.5 28.5 [expr {$centre - 1.5}] 29.4

# CPO: top plate to outer, bottom plate onto the outward row's ground bus
place cmim_8u11 29.1 21.99
rect m6 26.8 28.1 30.0 29.74
rect m5 27.1 28.6 27.8 29.3
stack 27.14 28.64 27.76 29.26 {m4} {via5 via4 via3}
rect m5 34.85 20.75 35.65 21.6
stack 34.95 20.85 35.55 21.15 {m4 m3 m2} {via4 via3 via2 via1}

# CCO: top plate to inner, bottom plate onto bo
place cmim_7u25 39.5 12.5
rect m6 37.62 12.975 41.0 14.615
rect m5 37.9 13.5 38.6 14.2
stack 37.94 13.54 38.56 14.16 {m4} {via5 via4 via3}
rect m3 27.5 13.3 38.7 14.3
rect m5 46.25 20.0 47.45 21.3
stack [expr {$bo_x - 0.5}] 20.65 [expr {$bo_x + 0.5}] 21.2 {m4} {via4 via3}

# CPI: top plate to inner, bottom plate to the rail
place cmim_8u11 15.99 0.9
rect m6 22.0 1.375 26.2 3.015
rect m5 25.21 1.8 25.91 2.5
stack 25.25 1.84 25.87 2.46 {m4} {via5 via4 via3}
rect m5 14.0 0.3 15.7 1.5
stack 14.2 0.5 15.0 1.3 {m4 m3} {via4 via3 via2}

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
box values 0 0 $width 3.0
label vss c m2
port make 5

gds write bdcell
quit -noprompt
