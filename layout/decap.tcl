# decap layout

gds readonly true
gds read devices.gds
load decap
snap internal

# Three columns of five capacitors lie on their side, with 50 um fingers
# running along x and the gate bar at the right end. Rows 0 and 1 (C1) and
# rows 2 and 3 (C2) share their middle source strip, and a substrate tie
# runs below each pair and below row 4 (C2), so that no diffusion lies more
# than 12 um from a tie. RD sits under the vdd rail.
set columns 3
set pitch_x 54.4
set first_x 27.7
set width [expr {2 * $first_x + ($columns - 1) * $pitch_x}]
set half 5.53
set shared 10.76
set tie 0.4
set space 0.3

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# stack the rows and ties from the bottom edge
set tie_y [list 0.3]
set row_y [list [expr {0.3 + $tie + $space + $half}]]
lappend row_y [expr {[lindex $row_y 0] + $shared}]
lappend tie_y [expr {[lindex $row_y 1] + $half + $space}]
lappend row_y [expr {[lindex $tie_y 1] + $tie + $space + $half}]
lappend row_y [expr {[lindex $row_y 2] + $shared}]
lappend tie_y [expr {[lindex $row_y 3] + $half + $space}]
lappend row_y [expr {[lindex $tie_y 2] + $tie + $space + $half}]
set rows_top [expr {[lindex $row_y 4] + $half}]
set rd_y [expr {$rows_top + 0.8}]
set rail_low [expr {$rd_y + 0.3}]
set height [expr {$rail_low + 3}]
set bus_low [expr {$rd_y - 0.5}]
set bus_high [expr {$rd_y - 0.04}]

# generate the capacitor unit, 2 fingers of 50u/5u joined by a Metal1 gate bar
# The generator's guard ring sits too close to the gates on the side without
# gate contacts (pSD.j), and its Metal2 on the strips and on the gate bar
# comes too close to its neighbours (M2.b), so all of them are left out. The
# ties and the gate vias are drawn here instead.
box values 0 0 0 0
set cap [magic::gencell_makecell sg13g2::sg13_lv_nmos w 50 l 5 nf 2 \
    guard 0 conn_gates 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]
load decap

# place the units and lift each gate bar to Metal3
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$first_x + $column * $pitch_x}]
    foreach y $row_y {
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $cap 90 child 0 0

        # keep the lowest gate vias clear of the vss rail
        set pad_low [expr {max($y - 5.2, 3.3)}]
        rect m1 [expr {$x + 25.045}] [expr {$y - 5.2}] [expr {$x + 25.8}] [expr {$y + 5.2}]
        rect m2 [expr {$x + 25.1}] $pad_low [expr {$x + 25.9}] [expr {$y + 5.2}]
        rect via1 [expr {$x + 25.35}] [expr {$pad_low + 0.2}] [expr {$x + 25.65}] [expr {$y + 5.0}]
        rect via2 [expr {$x + 25.35}] [expr {$pad_low + 0.2}] [expr {$x + 25.65}] [expr {$y + 5.0}]
    }

    # join the strip ends of the column to the ties and the vss rail
    rect m1 [expr {$x - 26.5}] 0.3 [expr {$x - 24.95}] [expr {$rows_top - 0.02}]
    rect via1 [expr {$x - 26.4}] 0.4 [expr {$x - 25.05}] 2.9
}

# lay the substrate ties
rect m2 0 0 $width 3
foreach y $tie_y {
    rect psubdiff 0.1 $y [expr {$width - 0.1}] [expr {$y + $tie}]
    rect psc 0.3 [expr {$y + 0.05}] [expr {$width - 0.3}] [expr {$y + $tie - 0.05}]
}

# place RD and join its top terminal to the vdd rail
set rd_x [expr {$width / 2 - 30}]
box values ${rd_x}um ${rd_y}um ${rd_x}um ${rd_y}um
getcell rppd_w60u_l0u5 child 0 0
rect m2 0 $rail_low $width $height
rect via1 [expr {$rd_x + 0.2}] [expr {$rd_y + 0.68}] [expr {$rd_x + 59.8}] [expr {$rd_y + 0.88}]

# run the m bus along the RD bottom terminal
rect m2 0.5 $bus_low [expr {$width - 0.5}] $bus_high
rect via1 [expr {$rd_x + 0.2}] [expr {$rd_y - 0.38}] [expr {$rd_x + 59.8}] [expr {$rd_y - 0.18}]

# cover each column's gate vias on Metal3, vdd below and m above
# The vdd plate of rows 0 and 1 rises to the rail over the body of the m
# rows, beside the m plate, which rises from rows 2 to 4 to the m bus. The
# riser is kept under 30 um wide, where Metal3 would need a slit (Slt.c.M3).
set vdd_top [expr {[lindex $row_y 1] + $half}]
set m_low [expr {[lindex $row_y 2] - $half}]
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$first_x + $column * $pitch_x}]
    rect m3 [expr {$x - 10}] 1.0 [expr {$x + 18}] $height
    rect m3 [expr {$x + 18}] 1.0 [expr {$x + 26.5}] $vdd_top
    rect via2 [expr {$x - 9.8}] [expr {$rail_low + 0.8}] [expr {$x + 17.8}] [expr {$height - 0.2}]
    rect m3 [expr {$x + 19}] $m_low [expr {$x + 26.5}] $bus_high
    rect via2 [expr {$x + 19.2}] [expr {$bus_low + 0.13}] [expr {$x + 26.3}] [expr {$bus_low + 0.33}]
}

# lift both rails to TopMetal1 strips for the core's grid
# vss climbs in the gaps between the Metal3 plates, vdd from the plates
rect m6 0 0 $width 3
rect m6 0 $rail_low $width $height
for {set column 0} {$column <= $columns} {incr column} {
    set x [expr {$first_x + $column * $pitch_x}]
    set x1 [expr {max($x - 27.4, 1.0)}]
    set x2 [expr {min($x - 10.5, $width - 1.0)}]
    if {$x2 - $x1 < 3} continue
    foreach layer {m3 m4 m5} {rect $layer $x1 0.2 $x2 2.8}
    rect via2 [expr {$x1 + 0.2}] 0.4 [expr {$x2 - 0.2}] 2.6
    rect via3 [expr {$x1 + 0.2}] 0.4 [expr {$x2 - 0.2}] 2.6
    rect via4 [expr {$x1 + 0.2}] 0.4 [expr {$x2 - 0.2}] 2.6
    rect via5 [expr {$x1 + 0.4}] 0.6 [expr {$x2 - 0.4}] 2.4
}
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$first_x + $column * $pitch_x}]
    foreach layer {m4 m5} {rect $layer [expr {$x - 9.8}] [expr {$rail_low + 0.2}] [expr {$x + 17.8}] [expr {$height - 0.2}]}
    rect via3 [expr {$x - 9.6}] [expr {$rail_low + 0.4}] [expr {$x + 17.6}] [expr {$height - 0.4}]
    rect via4 [expr {$x - 9.6}] [expr {$rail_low + 0.4}] [expr {$x + 17.6}] [expr {$height - 0.4}]
    rect via5 [expr {$x - 9.4}] [expr {$rail_low + 0.6}] [expr {$x + 17.4}] [expr {$height - 0.6}]
}

# label the ports
box values 0um ${rail_low}um ${width}um ${height}um
label vdd c m6
port make 1
box values 0um 0um ${width}um 3um
label vss c m6
port make 2

gds write decap
quit -noprompt
