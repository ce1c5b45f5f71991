# Gain-boost pair

gds readonly true
gds read devices.gds
load boost -silent

# Geometry in microns. Columns abut on pSD (rings 0.4 apart). Rows come in
# pairs, the upper row flipped, around a shared channel of row trunks; the
# wider centre gap holds the trunk twists.
set pitch 6.7
set edge 4.2
set mid [expr {$edge + 4.5*$pitch + 0.3}]
set width [expr {2*$mid}]
set pinx [expr {$width/4}]
set rows {15.5 26.1 36.9 47.5}

# Trunk via rows above the lower row's centre: x and y run in Metal3 with
# bf and br under them in Metal1
set lower 4.2
set upper 6.4

proc snap {value} {
    return [expr {round($value*200)/200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1,$x2)}]] [snap [expr {min($y1,$y2)}]] \
        [snap [expr {max($x1,$x2)}]] [snap [expr {max($y1,$y2)}]]
    paint $layer
}

# Mirror an x coordinate onto the right half (side -1)
proc at {side x} {
    if {$side > 0} {return $x}
    return [expr {$::width - $x}]
}

proc place {cell x y {orientation ""}} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
}

# Unit-local rectangle: x mirrored by side (base towards the cell edge),
# y by flip (-1 in the upper row of a pair)
proc local {layer xc yc side flip x1 y1 x2 y2} {
    rect $layer [expr {$xc+$side*$x1}] [expr {$yc+$flip*$y1}] \
        [expr {$xc+$side*$x2}] [expr {$yc+$flip*$y2}]
}

# Device, its ballast below the emitter, and the ring tied to the vss strip
proc device {xc yc side flip} {
    set orientation [dict get {1,1 "" -1,1 h 1,-1 v -1,-1 180} $side,$flip]
    place npn13G2 $xc $yc $orientation
    place rppd_w4u5_l0u5 [expr {$xc-2.25}] [expr {$yc - $flip*4.6 - ($flip < 0 ? 0.5 : 0)}]

    local psc $xc $yc $side $flip -3.0 -3.04 3.0 -2.72
    local m1 $xc $yc $side $flip -3.15 -3.13 3.15 -2.63
    local m1 $xc $yc $side $flip -3.15 -4.6 -2.65 -2.63
    local m1 $xc $yc $side $flip 2.65 -4.6 3.15 -2.63
}

# Active unit: emitter to its own ballast, base and collector brought out
# to Metal2 pads facing the channel
proc unit {xc yc side flip} {
    device $xc $yc $side $flip

    # join emitter to ballast
    local m2 $xc $yc $side $flip -0.5 -3.9 0.5 -0.785
    local m2 $xc $yc $side $flip -2.2 -4.02 2.2 -3.62
    local via1 $xc $yc $side $flip -2.05 -3.92 2.05 -3.72

    # bring out the base
    local m1 $xc $yc $side $flip -0.975 -1.26 -2.2 -1.02
    local m1 $xc $yc $side $flip -2.45 -1.4 -1.95 -0.9
    local via1 $xc $yc $side $flip -2.3 -1.25 -2.1 -1.05

    # bring out the collector
    local m1 $xc $yc $side $flip -0.6 1.01 0.6 2.4
    local via1 $xc $yc $side $flip -0.305 1.9 0.305 2.1
}

# Shorted dummy: base, emitter and collector joined in Metal1, emitter pad
# and ballast on the vss column
proc dummy {xc yc side flip} {
    device $xc $yc $side $flip
    local m1 $xc $yc $side $flip -0.35 -1.26 0.35 1.25
    local via1 $xc $yc $side $flip -0.8 -3.92 0.8 -3.72
}

# Unit array: the two rows of a pair hold the same device in each column,
# and the device alternates along the row and from pair to pair, so every
# unit's mirror image is a unit of the other device
foreach pair {0 1} {
    set y0 [lindex $rows [expr {2*$pair}]]
    set y1 [lindex $rows [expr {2*$pair+1}]]
    set low [expr {$y0+$lower}]
    set high [expr {$y0+$upper}]

    foreach side {1 -1} {
        dummy [at $side $edge] $y0 $side 1
        dummy [at $side $edge] $y1 $side -1
        for {set column 1} {$column <= 4} {incr column} {
            set xc [at $side [expr {$edge + $column*$pitch}]]
            unit $xc $y0 $side 1
            unit $xc $y1 $side -1

            # Each net sits on the upper trunk on one half and the lower
            # on the other: y and br upper on the left, x and bf on the right.
            set forward [expr {(($column + $pair) % 2 == 0) == ($side > 0)}]
            if {$forward == ($side > 0)} {
                set collector $high
                set base $low
            } else {
                set collector $low
                set base $high
            }

            # run collector and base columns across the channel
            set xbase [expr {$xc - $side*2.2}]
            rect m2 [expr {$xc-0.4}] [expr {$y0+1.8}] [expr {$xc+0.4}] [expr {$y1-1.8}]
            rect via2 [expr {$xc-0.305}] [expr {$collector-0.1}] [expr {$xc+0.305}] [expr {$collector+0.1}]
            rect m2 [expr {$xbase-0.25}] [expr {$y0-1.4}] [expr {$xbase+0.25}] [expr {$y1+1.4}]
            rect via1 [expr {$xbase-0.1}] [expr {$base-0.1}] [expr {$xbase+0.1}] [expr {$base+0.1}]
        }
    }

    # left half: x over bf (lower), y over br (upper)
    rect m3 1.2 [expr {$low-0.4}] [expr {$mid-2.0}] [expr {$low+0.4}]
    rect m1 0.5 [expr {$low-0.15}] [expr {$mid+1.7}] [expr {$low+0.15}]
    rect m3 [expr {$edge+$pitch-0.9}] [expr {$high-0.4}] [expr {$mid-1.1}] [expr {$high+0.4}]
    rect m1 [expr {$edge+$pitch-2.6}] [expr {$high-0.15}] [expr {$mid+0.8}] [expr {$high+0.15}]

    # right half: y over br (lower), x over bf (upper)
    rect m3 [at -1 1.2] [expr {$low-0.4}] [expr {$mid-1.7}] [expr {$low+0.4}]
    rect m1 [at -1 0.5] [expr {$low-0.15}] [expr {$mid+2.0}] [expr {$low+0.15}]
    rect m3 [at -1 [expr {$edge+$pitch-0.9}]] [expr {$high-0.4}] [expr {$mid-0.8}] [expr {$high+0.4}]
    rect m1 [at -1 [expr {$edge+$pitch-2.6}]] [expr {$high-0.15}] [expr {$mid+1.1}] [expr {$high+0.15}]

    # twist x and y on the centre line, x dipping to Metal2 under y
    rect via2 [expr {$mid-2.4}] [expr {$low-0.1}] [expr {$mid-2.2}] [expr {$low+0.1}]
    rect m2 [expr {$mid-2.6}] [expr {$low-0.25}] [expr {$mid-0.2}] [expr {$low+0.25}]
    rect m2 [expr {$mid-0.8}] [expr {$low-0.25}] [expr {$mid-0.2}] [expr {$high+0.25}]
    rect via2 [expr {$mid-0.6}] [expr {$high-0.1}] [expr {$mid-0.4}] [expr {$high+0.1}]
    rect m3 [expr {$mid-1.7}] [expr {$low-0.4}] [expr {$mid-1.1}] [expr {$high+0.4}]

    # twist bf and br, br rising to Metal2 over bf
    rect via1 [expr {$mid+0.4}] [expr {$high-0.1}] [expr {$mid+0.6}] [expr {$high+0.1}]
    rect m2 [expr {$mid+0.2}] [expr {$high-0.25}] [expr {$mid+2.6}] [expr {$high+0.25}]
    rect m2 [expr {$mid+2.0}] [expr {$low-0.25}] [expr {$mid+2.6}] [expr {$high+0.25}]
    rect via1 [expr {$mid+2.2}] [expr {$low-0.1}] [expr {$mid+2.4}] [expr {$low+0.1}]
    rect m1 [expr {$mid+1.1}] [expr {$low-0.15}] [expr {$mid+1.7}] [expr {$high+0.15}]

    # drop base trunks onto the edge columns
    foreach side {1 -1} {
        rect via1 [at $side 0.7] [expr {$low-0.1}] [at $side 0.9] [expr {$low+0.1}]
    }
}

# vss strips over the ballast ends: below the array, shared between the
# pairs, and above the array
set strips [list [expr {[lindex $rows 0]-5.25}] [expr {[lindex $rows 0]-4.55}] \
    [expr {[lindex $rows 1]+4.55}] [expr {[lindex $rows 2]-4.55}] \
    [expr {[lindex $rows 3]+4.55}] [expr {[lindex $rows 3]+5.25}]]
foreach {bottom top} $strips {
    rect m1 [expr {$edge-3.35}] $bottom [at -1 [expr {$edge-3.35}]] $top
    rect m2 [expr {$edge-0.925}] $bottom [at -1 [expr {$edge-0.925}]] $top
    rect via1 [expr {$edge-0.8}] [expr {$bottom+0.25}] [at -1 [expr {$edge-0.8}]] [expr {$top-0.25}]
}
set top [expr {[lindex $rows 3]+5.25}]
set channel [expr {[lindex $rows 2]+$lower}]

# draw the vss rail
rect m2 0 0 $width 3

foreach side {1 -1} {
    # run vss up through the dummies
    rect m2 [at $side [expr {$edge-0.925}]] 0 [at $side [expr {$edge+0.925}]] $top

    # edge columns: x or y in Metal3, bf or br in Metal2
    rect m3 [at $side 1.2] 3.0 [at $side 2.2] [expr {$channel+0.4}]
    rect m2 [at $side 0.5] 8.6 [at $side 1.1] [expr {$channel+0.25}]
    rect m1 [at $side 0.5] 8.6 [at $side 9.7] 9.2
    rect via1 [at $side 0.7] 8.8 [at $side 0.9] 9.0

    # feed the RF pin from the edge column
    rect m3 [at $side [expr {$pinx-1.5}]] 0 [at $side [expr {$pinx+1.5}]] 3.0
    rect m3 [at $side 1.2] 3.0 [at $side [expr {$pinx+1.5}]] 4.0

    # hang the base resistor from the bias track
    place rppd_w0u79_l0u5 [expr {$side > 0 ? 6.3 : $width-6.3-0.79}] 7.28
    rect m1 [at $side 6.32] 7.91 [at $side 7.07] 9.2
    rect m2 [at $side 6.35] 6.75 [at $side 7.05] 7.25
    rect m3 [at $side 6.35] 6.75 [at $side 7.05] 7.25
    foreach via {via1 via2 via3} {
        rect $via [at $side 6.6] 6.9 [at $side 6.8] 7.1
    }

    # take the coupling capacitor's bottom plate down to the base line
    place cmim_8u11 [expr {$side > 0 ? 10.3 : $width-10.3-8.11}] 3.9
    rect m5 [at $side 8.7] 8.3 [at $side 9.9] 9.7
    foreach layer {m4 m3 m2 m1} {
        rect $layer [at $side 8.7] 8.3 [at $side 9.7] 9.7
    }
    foreach via {via4 via3 via2 via1} {
        rect $via [at $side 8.895] 8.695 [at $side 9.505] 9.305
    }

    # bring the top plate over to an island on the RF pin
    rect m6 [at $side 16.475] 1.2 [at $side 18.135] 4.5
    rect m5 [at $side 16.6] 1.3 [at $side 18.0] 2.8
    rect m4 [at $side 16.6] 1.3 [at $side 18.0] 2.8
    rect via5 [at $side 17.0] 1.74 [at $side 17.62] 2.36
    foreach via {via4 via3} {
        rect $via [at $side 17.005] 1.745 [at $side 17.615] 2.355
    }
}

# Bias tracks: bias_xy steps up on the centre line in Metal4 and bias_yx
# steps down over it on a Metal5 bridge
rect m4 0 6 [expr {$mid+1}] 8
rect m4 [expr {$mid-1}] 6 [expr {$mid+1}] 12
rect m4 [expr {$mid-1}] 10 $width 12
rect m4 0 10 [expr {$mid-2.5}] 12
rect m4 [expr {$mid+2.5}] 6 $width 8
rect m5 [expr {$mid-4.5}] 6 [expr {$mid-2.5}] 12
rect m5 [expr {$mid-4.5}] 6 [expr {$mid+4.5}] 8
rect via4 [expr {$mid-4.2}] 10.3 [expr {$mid-2.8}] 11.7
rect via4 [expr {$mid+2.8}] 6.3 [expr {$mid+4.2}] 7.7

# Ports in the schematic's order
box values [expr {$pinx-1.5}] 0 [expr {$pinx+1.5}] 3
label x c metal3
port make 1
box values [expr {$width-$pinx-1.5}] 0 [expr {$width-$pinx+1.5}] 3
label y c metal3
port make 2
box values 0 6 2 8
label bias_xy c metal4
port make 3
box values 0 10 2 12
label bias_yx c metal4
port make 4
box values 0 0 $width 3
label vss c metal2
port make 5

gds write boost
quit -noprompt
