# 6T bitcell

crashbackups stop
drc off
set target build/layout
file mkdir $target

# Set the pitch, in um. The wordline runs in Metal2 at mid height.
set width 3.27
set height 1.16
set wordline_y 0.58
set ties_height 1.16

# Shapes are placed through an offset and a turn of 0 or 180 degrees
set offset {0 0}
set turned 0

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    global offset turned
    lassign $offset dx dy
    if {$turned} {
        lassign [list [expr {-$x1}] [expr {-$y1}] [expr {-$x0}] [expr {-$y0}]] x0 y0 x1 y1
    }
    box values [um [expr {$x0 + $dx}]] [um [expr {$y0 + $dy}]] [um [expr {$x1 + $dx}]] [um [expr {$y1 + $dy}]]
    paint $layer
}

# Paint a shape and its image turned by 180 degrees about the cell's centre.
# The right half (MPG2, MPD2, MPU2, QB, BLB) is the left half turned.
proc pair {layer x0 y0 x1 y1} {
    global width height
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {$width - $x1}] [expr {$height - $y1}] [expr {$width - $x0}] [expr {$height - $y0}]
}

# Paint a shape and its mirror image about the cell's vertical axis
proc mirror {layer x0 y0 x1 y1} {
    global width
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {$width - $x1}] $y0 [expr {$width - $x0}] $y1
}

proc cut {type x y {half 0.08}} {
    pair $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc port {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name center $layer
}

proc tile {} {
    global width height wordline_y

    # Draw the NMOS strip: BL contact, MPG1, Q contact, MPD1, VSSA contact.
    # The strip narrows to 0.20 um for MPG1, 0.07 um away from its gate.
    pair ndiff 0.27 -0.15 0.57 0.15
    pair ndiff 0.27 0.15 0.47 0.42
    pair ndiff 0.27 0.42 0.57 1.31
    foreach y {0 0.57 1.16} {
        cut ndc 0.42 $y
    }

    # Draw MPU1, 0.15 um wide under its gate and 0.30 um at its contacts
    pair pdiff 1.20 0.32 1.50 0.62
    pair pdiff 1.275 0.62 1.425 1.01
    pair pdiff 1.20 1.01 1.50 1.31
    foreach y {0.47 1.16} {
        cut pdc 1.35 $y
    }
    rect nwell 0.885 -0.46 2.385 1.62

    # Draw the wordline poly of MPG1, contacted on the cell's left edge
    pair poly -0.15 0.135 0.15 0.435
    pair poly -0.15 0.22 0.65 0.35
    cut pc 0 0.285

    # Draw the gate of MPD1 and MPU1 and carry it round MPU2's drain to its
    # contact in the right gap, where it meets QB
    pair poly 0.09 0.76 1.17 0.89
    pair poly 1.095 0.69 1.70 0.94
    pair poly 1.57 0.69 1.70 1.07
    pair poly 1.57 0.91 2.44 1.07
    pair poly 2.14 0.77 2.44 1.07
    cut pc 2.29 0.92

    # Join Q: the NMOS drain, MPU1's drain and the contact of MPU2's gate
    pair m1 0.34 0.44 1.43 0.70
    pair m1 1.27 0.34 1.48 0.60
    pair m1 0.90 0.11 1.06 0.44

    # Land BL, VSSA and VDDA on Metal1 for their vias
    pair m1 0.295 -0.18 0.545 0.18
    pair m1 0.295 0.98 0.545 1.34
    pair m1 1.225 0.98 1.475 1.34

    # Lift the wordline from its poly contact to the Metal2 line
    pair m1 -0.105 0.155 0.105 0.725
    cut via1 0 $wordline_y 0.10
    rect m2 -0.145 [expr {$wordline_y - 0.11}] [expr {$width + 0.145}] [expr {$wordline_y + 0.11}]

    # Stack BL to Metal3, and bring VSSA and VDDA to their Metal3 lines
    cut via1 0.42 0 0.10
    cut via2 0.42 0 0.10
    pair m2 0.265 -0.24 0.575 0.24
    cut via1 0.42 1.16 0.10
    cut via2 0 1.16 0.10
    pair m2 -0.145 1.055 0.565 1.265
    cut via1 1.35 1.16 0.10
    cut via2 [expr {$width / 2}] 1.16 0.10
    pair m2 1.205 1.015 1.78 1.305

    # Run the column lines in Metal3: VSSA on both edges, BL, VDDA, BLB
    pair m3 -0.10 -0.145 0.10 1.305
    pair m3 0.32 -0.145 0.52 1.305
    pair m3 [expr {$width / 2 - 0.10}] -0.145 [expr {$width / 2 + 0.10}] 1.305
}

# The tie row lies below y = 0 and is turned over above the top row
proc ties {{bitlines yes}} {
    global width ties_height

    # Tie the substrate beside the well and the well under its VDDA line. The
    # substrate tie keeps 0.39 um of pSD gap to the PMOS, because Magic closes
    # gaps under 0.37 um and would carry pSD into the NMOS strip.
    mirror psd -0.15 -0.66 0.60 -0.36
    mirror m1 -0.13 -0.59 0.47 -0.43
    foreach x {0 0.34} {
        mirror psc [expr {$x - 0.08}] -0.59 [expr {$x + 0.08}] -0.43
    }
    rect nwell 0.885 -0.90 2.385 0
    rect nsd 1.125 -0.66 2.145 -0.36
    rect m1 1.165 -0.655 2.105 -0.43
    foreach x {1.295 1.635 1.975} {
        rect nsc [expr {$x - 0.08}] -0.59 [expr {$x + 0.08}] -0.43
    }

    # Join the VDDA lines to the well tie and the VSSA lines to each other on Metal2
    rect m2 -0.145 -0.65 [expr {$width + 0.145}] -0.45
    rect via1 1.535 -0.65 1.735 -0.45
    rect via2 1.535 -0.65 1.735 -0.45
    rect m3 1.535 -0.70 1.735 0
    rect m2 -0.145 -1.06 [expr {$width + 0.145}] -0.86
    mirror via2 -0.10 -1.06 0.10 -0.86
    mirror m3 -0.10 -1.105 0.10 0

    # Carry the bitlines to the edge of the array
    if {$bitlines eq "yes"} {
        mirror m3 0.32 [expr {-$ties_height}] 0.52 0
    }
}

# Draw the tile and the tie row that the array places
load bitcell_tile -silent
tile
port Q m1 0.60 0.57
port QB m1 [expr {$width - 0.60}] [expr {$height - 0.57}]
save $target/bitcell_tile.mag

load bitcell_ties -silent
ties
save $target/bitcell_ties.mag

# Draw the lone cell between two tie rows, so that its substrate and well are
# tied as in the array. Its bitlines end at the cell, so that they carry only
# the cell's own wire.
load bitcell -silent
tile
ties no
set offset [list $width $height]
set turned 1
ties no
port BL m3 0.42 $wordline_y
port BLB m3 [expr {$width - 0.42}] $wordline_y
port VDDA m3 [expr {$width / 2}] $wordline_y
port VSSA m3 0 $wordline_y
port WL m2 [expr {$width / 2}] $wordline_y
port VSS m1 0.32 -0.51
port Q m1 0.60 0.57
port QB m1 [expr {$width - 0.60}] [expr {$height - 0.57}]

# Write the GDS that signoff reads
select top cell
gds write $target/bitcell.gds
save $target/bitcell.mag
puts "wrote $target/bitcell.gds"
quit -noprompt
