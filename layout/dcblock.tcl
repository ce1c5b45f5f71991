# dcblock layout

gds readonly true
gds read devices.gds
load dcblock
snap internal

# set the outline, CB with the pad stack on its left and the line stack above
set width 42.2
set height 43.2
set centre_x [expr {$width / 2}]
set centre_y [expr {$height / 2}]
set mim_x 6.6
set mim_y 0.6
set plate_top [expr {$mim_y + 35.6}]

# place CB
box values ${mim_x}um ${mim_y}um ${mim_x}um ${mim_y}um
getcell cmim_35u child 0 0

# bring the top plate out to a TopVia1 landing, down to Metal3 for pad
set pad_low [expr {$centre_y - 6}]
set pad_high [expr {$centre_y + 6}]
box values 0.9um [expr {$pad_low - 0.4}]um [expr {$mim_x + 4}]um [expr {$pad_high + 0.4}]um
paint m6
box values 1.2um ${pad_low}um 5.2um ${pad_high}um
paint m3
paint m4
paint m5
box values 1.3um [expr {$pad_low + 0.1}]um 5.1um [expr {$pad_high - 0.1}]um
paint via3
paint via4
paint via5

# extend the bottom plate up to a Metal3 landing for line
box values [expr {$centre_x - 6}]um [expr {$plate_top - 0.2}]um [expr {$centre_x + 6}]um [expr {$height - 3}]um
paint m5
box values [expr {$centre_x - 6}]um [expr {$plate_top + 0.2}]um [expr {$centre_x + 6}]um [expr {$height - 3}]um
paint m3
paint m4
box values [expr {$centre_x - 5.9}]um [expr {$plate_top + 0.3}]um [expr {$centre_x + 5.9}]um [expr {$height - 3.1}]um
paint via3
paint via4

# label the ports
box values 0um [expr {$centre_y - 1.5}]um 3um [expr {$centre_y + 1.5}]um
paint m3
label pad c m3
port make 1
box values [expr {$centre_x - 1.5}]um [expr {$height - 3}]um [expr {$centre_x + 1.5}]um ${height}um
paint m3
label line c m3
port make 2

gds write dcblock
quit -noprompt
