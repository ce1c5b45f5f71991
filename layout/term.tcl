# term layout

gds readonly true
gds read devices.gds
load term
snap internal

# set the outline, two 57u MIMs side by side and RT centred above
set width 117.2
set height 74.5
set centre [expr {$width / 2}]
set mim_y 5.6
set rt_x [expr {$centre - 4}]
set rt_y 67.2

# place CT1, CT2 and RT
box values 0.6um ${mim_y}um 0.6um ${mim_y}um
getcell cmim_57u child 0 0
box values 59.6um ${mim_y}um 59.6um ${mim_y}um
getcell cmim_57u child 0 0
box values ${rt_x}um ${rt_y}um ${rt_x}um ${rt_y}um
getcell rppd_w8u_l1u27 child 0 0

# draw the vss rail
box values 0um 0um ${width}um 3um
paint m2

# drop the bottom plates to the rail
# Metal4 is kept to these two via landings under the plate extension, to leave
# it free for the core's wiring.
box values 0um 0.2um ${width}um [expr {$mim_y + 0.5}]um
paint m5
foreach x {29.1 88.1} {
    box values [expr {$x - 12.1}]um 0.3um [expr {$x + 12.1}]um 2.7um
    paint m3
    paint m4
    box values [expr {$x - 12}]um 0.4um [expr {$x + 12}]um 2.6um
    paint via2
    paint via3
    paint via4
}

# lift the rail to a TopMetal1 strip for the core's ground grid
# The strip stays 1.64 um below the MIM top plates.
box values 0um 0um ${width}um 3um
paint m6
box values 0.3um 0.5um [expr {$width - 0.3}]um 2.5um
paint via5

# tie the substrate (the RT body) to vss
box values [expr {$centre - 0.39}]um 1.11um [expr {$centre - 0.39}]um 1.11um
getcell ptap1 child 0 0
box values [expr {$centre - 0.6}]um 0.9um [expr {$centre + 0.6}]um 2.1um
paint m1
box values [expr {$centre - 0.4}]um 1.1um [expr {$centre + 0.4}]um 1.9um
paint via1

# join the top plates above the MIMs
box values [expr {$centre - 8.6}]um 61um [expr {$centre + 8.6}]um 67um
paint m6

# take mid down from TopVia1 to the RT bottom terminal
box values ${rt_x}um 63.8um [expr {$rt_x + 8}]um 66.6um
paint m5
box values [expr {$rt_x + 0.1}]um 63.9um [expr {$rt_x + 7.9}]um 66.5um
paint via5
box values ${rt_x}um 63.8um [expr {$rt_x + 8}]um [expr {$rt_y - 0.13}]um
paint m1
box values ${rt_x}um 63.8um [expr {$rt_x + 8}]um 66.9um
paint m2
paint m3
paint m4
box values [expr {$rt_x + 0.1}]um 63.9um [expr {$rt_x + 7.9}]um 66.5um
paint via1
paint via2
paint via3
paint via4

# take line from the RT top terminal up to its pin
set top_terminal [expr {$rt_y + 1.4}]
box values ${rt_x}um ${top_terminal}um [expr {$rt_x + 8}]um [expr {$height - 3}]um
paint m1
paint m3
box values ${rt_x}um [expr {$top_terminal + 0.2}]um [expr {$rt_x + 8}]um [expr {$height - 3}]um
paint m2
box values [expr {$rt_x + 0.1}]um [expr {$top_terminal + 0.3}]um [expr {$rt_x + 7.9}]um [expr {$height - 3.1}]um
paint via1
paint via2

# Place RF left of the line column: its top head joins the line, its
# bottom head the feed pin. The choke's whole collector current crosses it,
# 19 mA at most (24 inward units at 0.8 mA), against 34.8 mA for the 116
# contacts of each head.
set rf_x 13.0
set rf_y 68.4
box values ${rf_x}um ${rf_y}um ${rf_x}um ${rf_y}um
getcell rppd_w40u_l1u25 child 0 0

# join the top head to the line on Metal2 to Metal4
# The plate carries the 19 mA sideways to the line column, 3.5 um tall on
# three metals (2 mA/um each, 21 mA), through about 290 Via1 cuts.
box values [expr {$rf_x + 0.02}]um [expr {$rf_y + 1.38}]um [expr {$rf_x + 39.98}]um 72.5um
paint m1
box values ${rf_x}um 71um [expr {$rt_x + 8}]um ${height}um
paint m2
paint m3
paint m4
box values [expr {$rf_x + 0.08}]um 71.06um [expr {$rf_x + 39.92}]um 72.44um
paint via1
box values [expr {$rf_x + 0.1}]um 71.1um [expr {$rt_x + 7.9}]um [expr {$height - 0.1}]um
paint via2
paint via3

# join the bottom head to the feed pin on Metal2 to Metal4
# About 700 Via1 cuts take the 19 mA down from the head's Metal1. The
# core's pin reads 1.19 ohm to RF's terminal (make risers), in series with
# the feed.
box values [expr {$rf_x + 0.02}]um 65um [expr {$rf_x + 39.98}]um [expr {$rf_y - 0.13}]um
paint m1
box values ${rf_x}um 64.5um [expr {$rf_x + 40}]um 67.7um
paint m2
paint m3
paint m4
box values [expr {$rf_x + 0.08}]um 65.06um [expr {$rf_x + 39.92}]um 67.6um
paint via1
box values [expr {$rf_x + 0.1}]um 64.6um [expr {$rf_x + 39.9}]um 67.6um
paint via2
paint via3

# label the ports
box values [expr {$centre - 1.5}]um [expr {$height - 3}]um [expr {$centre + 1.5}]um ${height}um
paint m3
label line c m3
port make 1
box values 31um 64.5um 47um 67.7um
label feed c m4
port make 2
box values 0um 0um ${width}um 3um
label vss c m6
port make 3

gds write term
quit -noprompt
