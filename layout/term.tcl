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

# label the ports
box values [expr {$centre - 1.5}]um [expr {$height - 3}]um [expr {$centre + 1.5}]um ${height}um
paint m3
label line c m3
port make 1
box values 0um 0um ${width}um 3um
label vss c m6
port make 2

gds write term
quit -noprompt
