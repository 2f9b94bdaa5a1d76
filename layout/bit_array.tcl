# 16 x 16 bitcell array

crashbackups stop
drc off
set target build/layout
addpath $target
load bit_array -silent

# Take the pitch from the bitcell's script
set width 3.27
set height 1.16
set ties_height 1.16
set rows 16
set columns 16
set top [expr {2 * $ties_height + $rows * $height}]

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# Place an instance with its own origin at (x, y)
proc place {cell name orientation x y} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify $name
}

# Paint a short stub over a port's line and label it there
proc port {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box values [um [expr {($x0 + $x1) / 2}]] [um [expr {($y0 + $y1) / 2}]] \
        [um [expr {($x0 + $x1) / 2}]] [um [expr {($y0 + $y1) / 2}]]
    label $name center $layer
}

# Tile the cells. Odd rows are turned upside down and odd columns mirrored,
# so neighbours share their contacts, wordline contacts and VSSA lines.
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {($c + $c % 2) * $width}]
        set y [expr {$ties_height + ($r + $r % 2) * $height}]
        set orientation [lindex {0 v h 180} [expr {$r % 2 + 2 * ($c % 2)}]]
        place bitcell_tile xr${r}c${c} $orientation $x $y
    }
}

# End each column with a tie row below the first row and above the last
for {set c 0} {$c < $columns} {incr c} {
    set x [expr {($c + $c % 2) * $width}]
    place bitcell_ties ties_bottom$c [lindex {0 h} [expr {$c % 2}]] $x $ties_height
    place bitcell_ties ties_top$c [lindex {v 180} [expr {$c % 2}]] $x [expr {$top - $ties_height}]
}

# Label the wordlines on the left edge
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$ties_height + ($r + 0.5) * $height}]
    port WL$r m2 -0.145 [expr {$y - 0.11}] 0.50 [expr {$y + 0.11}]
}

# Label the bitlines on the bottom edge
for {set c 0} {$c < $columns} {incr c} {
    foreach {name offset} {BL 0.42 BLB 2.85} {
        if {$c % 2} {
            set x [expr {($c + 1) * $width - $offset}]
        } else {
            set x [expr {$c * $width + $offset}]
        }
        port $name$c m3 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] 0.50
    }
}

# Label the supplies on the bottom tie row at the left edge
port VDDA m2 -0.145 [expr {$ties_height - 0.65}] 0.50 [expr {$ties_height - 0.45}]
port VSSA m2 -0.145 [expr {$ties_height - 1.06}] 0.50 [expr {$ties_height - 0.86}]
port VSS m1 -0.13 [expr {$ties_height - 0.59}] 0.47 [expr {$ties_height - 0.43}]

# Write the GDS that signoff reads
select top cell
gds write $target/bit_array.gds
save $target/bit_array.mag
puts "wrote $target/bit_array.gds"
quit -noprompt
