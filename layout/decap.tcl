# decap layout

gds readonly true
gds read devices.gds
load decap
snap internal

# set the outline, three columns of five capacitors with RD under the vdd rail
set columns 3
set rows 5
set pitch_x 54.4
set pitch_y 11.2
set first_x 27.7
set first_y 8.0
set width [expr {2 * $first_x + ($columns - 1) * $pitch_x}]
set top_row [expr {$first_y + ($rows - 1) * $pitch_y}]
set rd_y [expr {$top_row + 6.1}]
set rail_low [expr {$rd_y + 0.3}]
set height [expr {$rail_low + 3}]

# generate the capacitor unit, 10 fingers of 10u/5u with one gate bar on top
# The kit generator's guard ring sits too close to the gates on the side
# without gate contacts (pSD.j), and its Metal2 on the source and drain strips
# comes too close to the gate bar (M2.b), so both are left out and each row
# gets a substrate tie strip of its own instead.
box values 0 0 0 0
set cap [magic::gencell_makecell sg13g2::sg13_lv_nmos w 10 l 5 nf 10 \
    guard 0 conn_gates 1 botc 0 viasrc 0 viadrn 0 doports 0]
load decap

# place C2 in rows 0 to 2 and C1 in rows 3 and 4
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$first_y + $row * $pitch_y}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$first_x + $column * $pitch_x}]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell $cap child 0 0

        # run every source and drain strip down into the tie
        for {set finger 0} {$finger <= 10} {incr finger} {
            set strip [expr {$x - 26.9 + $finger * 5.38}]
            box values [expr {$strip - 0.13}]um [expr {$y - 5.6}]um \
                [expr {$strip + 0.13}]um [expr {$y - 4.9}]um
            paint m1
        }
    }
}

# join the tie strips at both edges and drop them onto the vss rail
box values 0um 0um ${width}um 3um
paint m2
foreach x [list 0.1 [expr {$width - 0.45}]] {
    box values ${x}um 0.5um [expr {$x + 0.35}]um [expr {$top_row - 5.43}]um
    paint m1
}
box values 0.1um 0.5um [expr {$width - 0.1}]um [expr {$first_y - 5.48}]um
paint m1
box values 0.5um 0.6um [expr {$width - 0.5}]um [expr {$first_y - 5.88}]um
paint via1

# lay a tie strip under each row
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$first_y + $row * $pitch_y}]
    box values 0.1um [expr {$y - 5.83}]um [expr {$width - 0.1}]um [expr {$y - 5.43}]um
    paint psubdiff
    box values 0.3um [expr {$y - 5.78}]um [expr {$width - 0.3}]um [expr {$y - 5.48}]um
    paint psc
}

# place RD and join its top terminal to the vdd rail
set rd_x [expr {$width / 2 - 30}]
box values ${rd_x}um ${rd_y}um ${rd_x}um ${rd_y}um
getcell rppd_w60u_l0u5 child 0 0
box values 0um ${rail_low}um ${width}um ${height}um
paint m2
box values [expr {$rd_x + 0.2}]um [expr {$rd_y + 0.68}]um [expr {$rd_x + 59.8}]um [expr {$rd_y + 0.88}]um
paint via1

# run the m bus along the RD bottom terminal
set bus_low [expr {$rd_y - 0.5}]
set bus_high [expr {$rd_y - 0.04}]
box values 0.5um ${bus_low}um [expr {$width - 0.5}]um ${bus_high}um
paint m2
box values [expr {$rd_x + 0.2}]um [expr {$rd_y - 0.38}]um [expr {$rd_x + 59.8}]um [expr {$rd_y - 0.18}]um
paint via1

# strap the gate bars on Metal3, vdd on even fingers and m on odd ones
for {set column 0} {$column < $columns} {incr column} {
    set centre [expr {$first_x + $column * $pitch_x}]
    for {set finger 0} {$finger < 10} {incr finger} {
        set gate [expr {$centre - 24.21 + $finger * 5.38}]
        if {$finger % 2 == 0} {
            set net_rows {3 4}
            set top $height
        } else {
            set net_rows {0 1 2}
            set top $bus_high
        }
        set bottom [expr {$first_y + [lindex $net_rows 0] * $pitch_y + 4.9}]
        box values [expr {$gate - 1}]um ${bottom}um [expr {$gate + 1}]um ${top}um
        paint m3

        # land on each gate bar of this net
        foreach row $net_rows {
            set bar [expr {$first_y + $row * $pitch_y + 5.025}]
            box values [expr {$gate - 0.9}]um ${bar}um [expr {$gate + 0.9}]um [expr {$bar + 0.2}]um
            paint via2
        }

        # land on the vdd rail or the m bus
        if {$finger % 2 == 0} {
            box values [expr {$gate - 0.9}]um [expr {$rail_low + 0.8}]um \
                [expr {$gate + 0.9}]um [expr {$height - 0.2}]um
        } else {
            box values [expr {$gate - 0.9}]um [expr {$bus_low + 0.13}]um \
                [expr {$gate + 0.9}]um [expr {$bus_low + 0.33}]um
        }
        paint via2
    }
}

# label the ports
box values 0um ${rail_low}um ${width}um ${height}um
label vdd c m2
port make 1
box values 0um 0um ${width}um 3um
label vss c m2
port make 2

gds write decap
quit -noprompt
