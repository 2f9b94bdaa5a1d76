# Wordline driver column

crashbackups stop
drc off
set target build/layout
file mkdir $target
load wl_driver_column -silent

# Set the row pitch and the column's ends, in um
set pitch 1.8
set rows 16
set bottom -0.44
set top [expr {$rows * $pitch + 0.84}]

# Place the strips from left to right
set line_first 0.15
set line_step 0.65
set well_vddp {5.40 7.55}
set vddp_tie {5.64 5.94}
set mpn {6.44 7.24}
set mnn {7.90 8.70}
set mns {9.00 12.00}
set vss_tie_set {12.40 12.70}
set well_shifter {13.10 15.70}
set mp1 13.60
set vdda_tie {14.25 14.55}
set mp2 15.20
set well_wordline {16.35 20.10}
set wordline_tie {16.59 16.89}
set mpw {17.39 19.79}
set mnw {20.89 23.89}
set vss_tie_reset {24.29 24.59}
set mnr {24.99 26.59}
set twin_gate 27.40
set mnhb {27.80 28.80}
set vss_tie_hold {29.20 29.50}
set mnh {29.90 30.90}
set hold_line 31.30
set mnwh {31.70 33.70}
set vss_tie_edge {34.10 34.40}

# Stack the Metal2 tracks of a row: OUT, OUTB then WL, RST. OUTB reaches the
# hold twin on Metal3 along the RST track.
set track_out 0.91
set track_high 1.35
set track_rst 1.79

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc cut {type x y} {
    rect $type [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc port {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name center $layer
}

# Drop a via2 on a horizontal Metal2 wire, its Metal2 pad long enough for
# the minimum area
proc via2 {x y} {
    rect via2 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    rect m2 [expr {$x - 0.38}] [expr {$y - 0.10}] [expr {$x + 0.38}] [expr {$y + 0.10}]
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.10}] [expr {$x + 0.145}] [expr {$y + 0.10}]
}

# Drop a via2 over a via1
proc via_stack {x y} {
    via $x $y
    via2 $x $y
}

# Drop a via1 with its end caps along a horizontal or vertical Metal2 wire
proc via {x y {along h}} {
    rect via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
    if {$along eq "h"} {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
        rect m2 [expr {$x - 0.145}] [expr {$y - 0.10}] [expr {$x + 0.145}] [expr {$y + 0.10}]
    } else {
        rect m1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
        rect m2 [expr {$x - 0.10}] [expr {$y - 0.145}] [expr {$x + 0.10}] [expr {$y + 0.145}]
    }
}

# Spread contacts across a device under one Metal1 strip
proc contact_row {type left right y} {
    set count [expr {int(($right - $left - 0.14 + 0.18) / 0.34 + 1e-6)}]
    set first [expr {($left + $right - $count * 0.34 + 0.18) / 2 + 0.08}]
    set last [expr {$first + 0.34 * ($count - 1)}]
    for {set k 0} {$k < $count} {incr k} {
        cut $type [expr {$first + 0.34 * $k}] $y
    }
    rect m1 [expr {$first - 0.13}] [expr {$y - 0.08}] [expr {$last + 0.13}] [expr {$y + 0.08}]
    return [list [expr {$first - 0.13}] [expr {$last + 0.13}]]
}

# Draw a series pair: source, P0 gate, shared node, P1 gate, drain
proc stack {diff contact left right y0 {middle no}} {
    rect $diff $left [expr {$y0 + 0.25}] $right [expr {$y0 + 1.57}]
    contact_row $contact $left $right [expr {$y0 + 0.40}]
    if {$middle eq "middle"} {
        contact_row $contact $left $right [expr {$y0 + 0.91}]
    }
    contact_row $contact $left $right [expr {$y0 + 1.42}]
}

# Draw one transistor: source, gate from 0.62 to 0.75, drain
proc single {diff contact left right y0} {
    rect $diff $left [expr {$y0 + 0.25}] $right [expr {$y0 + 1.09}]
    set source [contact_row $contact $left $right [expr {$y0 + 0.40}]]
    set drain [contact_row $contact $left $right [expr {$y0 + 0.94}]]
    return [list $source $drain]
}

# Draw a shifter PMOS 0.22/0.5. Its active widens to 0.30 for the contacts,
# 0.07 away from the gate, so the contacts sit 0.14 from the gate.
proc shifter_pmos {x y0} {
    rect pdiff [expr {$x - 0.15}] [expr {$y0 + 0.25}] [expr {$x + 0.15}] [expr {$y0 + 0.55}]
    rect pdiff [expr {$x - 0.11}] [expr {$y0 + 0.55}] [expr {$x + 0.11}] [expr {$y0 + 1.19}]
    rect pdiff [expr {$x - 0.15}] [expr {$y0 + 1.19}] [expr {$x + 0.15}] [expr {$y0 + 1.49}]
    cut pdc $x [expr {$y0 + 0.40}]
    cut pdc $x [expr {$y0 + 1.34}]
}

# Draw one row driver
proc row {r} {
    global pitch line_first line_step vddp_tie mpn mnn mns mp1 mp2 mpw mnw mnr mnhb mnh mnwh
    global vss_tie_set vss_tie_reset vss_tie_hold vss_tie_edge vdda_tie wordline_tie twin_gate hold_line
    global track_out track_high track_rst
    set y0 [expr {$r * $pitch}]

    # Tap the predecode lines; row 4j+i takes P0_i and P1_j
    set line_0 [expr {$line_first + $line_step * ($r % 4)}]
    set line_1 [expr {$line_first + $line_step * (4 + $r / 4)}]
    set poly_end [expr {[lindex $mns 1] + 0.18}]
    foreach {x centre} [list $line_0 [expr {$y0 + 0.655}] $line_1 [expr {$y0 + 1.165}]] {
        rect poly [expr {$x - 0.15}] [expr {$centre - 0.15}] [expr {$x + 0.15}] [expr {$centre + 0.15}]
        rect poly $x [expr {$centre - 0.065}] $poly_end [expr {$centre + 0.065}]
        cut pc $x $centre
        rect m1 [expr {$x - 0.13}] [expr {$centre - 0.13}] [expr {$x + 0.13}] [expr {$centre + 0.405}]
        via $x [expr {$centre + 0.26}] v
    }

    # Draw the NAND2 pull-ups and the VDDP tie
    lassign $mpn pullup_left pullup_right
    stack pdiff pdc $pullup_left $pullup_right $y0 middle
    lassign $vddp_tie tie_left tie_right
    rect m1 $tie_left [expr {$y0 + 0.32}] [expr {$pullup_right - 0.10}] [expr {$y0 + 0.48}]
    rect m1 $tie_left [expr {$y0 + 1.34}] [expr {$pullup_right - 0.10}] [expr {$y0 + 1.50}]
    rect nsd $tie_left [expr {$y0 + 1.30}] $tie_right [expr {$y0 + 2.32}]
    foreach offset {1.47 1.81 2.15} {
        cut nsc [expr {($tie_left + $tie_right) / 2}] [expr {$y0 + $offset}]
    }

    # Draw the NAND2 pull-downs and the set side
    lassign $mnn nand_left nand_right
    stack ndiff ndc $nand_left $nand_right $y0
    lassign $mns set_left set_right
    stack ndiff ndc $set_left $set_right $y0
    rect m1 [expr {$nand_left + 0.10}] [expr {$y0 + 0.32}] [lindex $vss_tie_set 1] [expr {$y0 + 0.48}]

    # Carry RST over the NAND2's shared node to its track
    set rst_via [expr {($nand_left + $nand_right) / 2}]
    rect m1 [expr {$pullup_left + 0.10}] [expr {$y0 + 0.83}] [expr {$rst_via + 0.145}] [expr {$y0 + 0.99}]
    rect m1 [expr {$rst_via - 0.145}] [expr {$y0 + 0.83}] [expr {$rst_via + 0.145}] [expr {$y0 + $track_rst + 0.105}]
    via $rst_via [expr {$y0 + $track_rst}]

    # Lift OUTB from the set side to its track
    set outb_via [expr {$set_right - 0.10}]
    rect m1 [expr {$set_right - 0.30}] [expr {$y0 + 1.34}] [expr {$outb_via + 0.145}] [expr {$y0 + 1.50}]
    via $outb_via [expr {$y0 + $track_high}]

    # Mirror the shifter pair about the VDDA tie
    set mirror [expr {([lindex $vdda_tie 0] + [lindex $vdda_tie 1]) / 2}]
    foreach {x outward} [list $mp1 -1 $mp2 1] {
        shifter_pmos $x $y0
        set gate_x [expr {$x + 0.50 * $outward}]
        set inner [expr {$x - 0.29 * $outward}]
        set outer [expr {$gate_x + 0.15 * $outward}]
        rect poly [expr {min($inner, $outer)}] [expr {$y0 + 0.62}] [expr {max($inner, $outer)}] [expr {$y0 + 1.12}]
        cut pc $gate_x [expr {$y0 + 0.87}]
        rect m1 [expr {min($x - 0.13, $mirror)}] [expr {$y0 + 0.32}] [expr {max($x + 0.13, $mirror)}] [expr {$y0 + 0.48}]
    }
    foreach offset {0.68 1.02 1.36 1.70} {
        cut nsc $mirror [expr {$y0 + $offset}]
    }

    # Wire MP1's gate to OUT and its drain to OUTB
    set gate_1 [expr {$mp1 - 0.50}]
    rect m1 [expr {$gate_1 - 0.13}] [expr {$y0 + 0.79}] [expr {$mp1 - 0.055}] [expr {$y0 + 1.015}]
    via [expr {$mp1 - 0.20}] [expr {$y0 + $track_out}]
    rect m1 [expr {$mp1 - 0.13}] [expr {$y0 + 1.245}] [expr {$mp1 + 0.405}] [expr {$y0 + 1.455}]
    via [expr {$mp1 + 0.26}] [expr {$y0 + $track_high}]

    # Wire MP2's drain to OUT and its gate to OUTB
    rect m1 [expr {$mp2 - 0.145}] [expr {$y0 + 0.805}] [expr {$mp2 + 0.145}] [expr {$y0 + 1.42}]
    via $mp2 [expr {$y0 + $track_out}]
    set gate_2 [expr {$mp2 + 0.50}]
    rect m1 [expr {$gate_2 - 0.145}] [expr {$y0 + 0.79}] [expr {$gate_2 + 0.145}] [expr {$y0 + 1.455}]
    via $gate_2 [expr {$y0 + $track_high}]

    # Draw the wordline PMOS in a well of its own, tied under its source
    lassign $mpw pmos_left pmos_right
    set ends [single pdiff pdc $pmos_left $pmos_right $y0]
    rect m1 $mirror [expr {$y0 + 0.32}] [lindex $ends 0 1] [expr {$y0 + 0.48}]
    lassign $wordline_tie tie_left tie_right
    set x [expr {($tie_left + $tie_right) / 2}]
    rect nsd $tie_left [expr {$y0 + 0.08}] $tie_right [expr {$y0 + 0.53}]
    cut nsc $x [expr {$y0 + 0.38}]
    rect m1 [expr {$x - 0.13}] [expr {$y0 + 0.30}] [expr {$x + 0.13}] [expr {$y0 + 0.48}]
    set wl_via [expr {$pmos_right - 0.20}]
    set wl_start [expr {$wl_via - 0.145}]
    rect m1 [expr {$wl_via - 0.145}] [expr {$y0 + 0.86}] [expr {$wl_via + 0.145}] [expr {$y0 + $track_high + 0.105}]
    via $wl_via [expr {$y0 + $track_high}]

    # Draw the wordline NMOS on the same gate
    lassign $mnw nmos_left nmos_right
    set ends [single ndiff ndc $nmos_left $nmos_right $y0]
    set source_left [lindex $ends 0 0]
    set wl_via [expr {[lindex $ends 1 1] - 0.145}]
    rect m1 [expr {$wl_via - 0.145}] [expr {$y0 + 0.86}] [expr {$wl_via + 0.145}] [expr {$y0 + $track_high + 0.105}]
    via $wl_via [expr {$y0 + $track_high}]
    rect poly [expr {$gate_2 + 0.15}] [expr {$y0 + 0.62}] [expr {$nmos_right + 0.18}] [expr {$y0 + 0.75}]

    # Draw the reset pull-down MNR
    lassign $mnr reset_left reset_right
    set ends [single ndiff ndc $reset_left $reset_right $y0]
    set out_reset [expr {[lindex $ends 1 0] - 0.095}]
    rect m1 [expr {$out_reset - 0.145}] [expr {$y0 + 0.86}] [lindex $ends 1 0] [expr {$y0 + 1.02}]
    via $out_reset [expr {$y0 + $track_out}]
    set gate_reset [expr {$reset_right + 0.25}]
    rect poly [expr {$reset_left - 0.18}] [expr {$y0 + 0.62}] [expr {$gate_reset + 0.15}] [expr {$y0 + 0.75}]
    rect poly [expr {$gate_reset - 0.15}] [expr {$y0 + 0.535}] [expr {$gate_reset + 0.15}] [expr {$y0 + 0.835}]
    cut pc $gate_reset [expr {$y0 + 0.685}]
    rect m1 [expr {$gate_reset - 0.145}] [expr {$y0 + 0.605}] [expr {$gate_reset + 0.145}] [expr {$y0 + $track_rst + 0.105}]
    via $gate_reset [expr {$y0 + $track_rst}]

    # Join both NMOS sources over a VSS tie
    rect m1 $source_left [expr {$y0 + 0.32}] [lindex $ends 0 1] [expr {$y0 + 0.48}]
    lassign $vss_tie_reset tie_left tie_right
    rect psd $tie_left [expr {$y0 + 0.05}] $tie_right [expr {$y0 + 0.98}]
    foreach offset {0.345 0.685} {
        cut psc [expr {($tie_left + $tie_right) / 2}] [expr {$y0 + $offset}]
    }

    # Draw the hold twin MNHB, its gate tied to its VSS source
    lassign $mnhb twin_left twin_right
    set ends [single ndiff ndc $twin_left $twin_right $y0]
    set twin_source [lindex $ends 0 0]
    rect poly [expr {$twin_gate - 0.15}] [expr {$y0 + 0.62}] [expr {$twin_right + 0.18}] [expr {$y0 + 0.75}]
    rect poly [expr {$twin_gate - 0.15}] [expr {$y0 + 0.535}] [expr {$twin_gate + 0.15}] [expr {$y0 + 0.835}]
    cut pc $twin_gate [expr {$y0 + 0.685}]
    rect m1 [expr {$twin_gate - 0.145}] [expr {$y0 + 0.32}] [expr {$twin_gate + 0.145}] [expr {$y0 + 0.765}]
    rect m1 $twin_gate [expr {$y0 + 0.32}] $twin_source [expr {$y0 + 0.48}]

    # Lift the twin's drain to OUTB on Metal3
    set twin_drain [expr {($twin_left + $twin_right) / 2}]
    rect m1 [expr {$twin_drain - 0.145}] [expr {$y0 + 0.86}] [expr {$twin_drain + 0.145}] [expr {$y0 + $track_rst + 0.105}]
    via_stack $twin_drain [expr {$y0 + $track_rst}]

    # Draw the hold MNH, its drain on OUT and its gate on the HOLD line
    lassign $mnh hold_left hold_right
    set ends [single ndiff ndc $hold_left $hold_right $y0]
    set out_hold [expr {[lindex $ends 1 0] - 0.095}]
    rect m1 [expr {$out_hold - 0.145}] [expr {$y0 + 0.86}] [lindex $ends 1 0] [expr {$y0 + 1.02}]
    via $out_hold [expr {$y0 + $track_out}]
    lassign $mnwh clamp_left clamp_right
    rect poly [expr {$hold_left - 0.18}] [expr {$y0 + 0.62}] [expr {$clamp_right + 0.18}] [expr {$y0 + 0.75}]
    rect poly [expr {$hold_line - 0.15}] [expr {$y0 + 0.535}] [expr {$hold_line + 0.15}] [expr {$y0 + 0.835}]
    cut pc $hold_line [expr {$y0 + 0.685}]
    rect m1 [expr {$hold_line - 0.145}] [expr {$y0 + 0.525}] [expr {$hold_line + 0.145}] [expr {$y0 + 0.845}]
    via_stack $hold_line [expr {$y0 + 0.685}]

    # Draw the wordline clamp MNWH on the same HOLD gate, its drain up to WL and
    # its source out to the edge tie
    set hold_ends $ends
    set ends [single ndiff ndc $clamp_left $clamp_right $y0]
    set clamp_via [expr {[lindex $ends 1 1] - 0.145}]
    rect m1 [expr {$clamp_via - 0.145}] [expr {$y0 + 0.86}] [expr {$clamp_via + 0.145}] [expr {$y0 + $track_high + 0.105}]
    via $clamp_via [expr {$y0 + $track_high}]
    rect m1 [lindex $ends 0 0] [expr {$y0 + 0.32}] [lindex $vss_tie_edge 1] [expr {$y0 + 0.48}]
    set ends $hold_ends

    # Join the twin's and the hold's sources over a VSS tie between them
    lassign $vss_tie_hold tie_left tie_right
    rect m1 [lindex $ends 0 0] [expr {$y0 + 0.32}] [lindex $ends 0 1] [expr {$y0 + 0.48}]
    rect m1 $twin_source [expr {$y0 + 0.32}] [lindex $ends 0 0] [expr {$y0 + 0.48}]
    rect psd $tie_left [expr {$y0 + 0.05}] $tie_right [expr {$y0 + 0.98}]
    foreach offset {0.345 0.685} {
        cut psc [expr {($tie_left + $tie_right) / 2}] [expr {$y0 + $offset}]
    }

    # Run the Metal2 tracks and label the wordline
    set edge [lindex $vss_tie_edge 1]
    rect m2 [expr {$mp1 - 0.345}] [expr {$y0 + $track_out - 0.10}] [expr {$out_hold + 0.145}] [expr {$y0 + $track_out + 0.10}]
    rect m2 [expr {$outb_via - 0.145}] [expr {$y0 + $track_high - 0.10}] [expr {$gate_2 + 0.145}] [expr {$y0 + $track_high + 0.10}]
    rect m2 $wl_start [expr {$y0 + $track_high - 0.10}] $edge [expr {$y0 + $track_high + 0.10}]
    rect m2 [expr {$rst_via - 0.145}] [expr {$y0 + $track_rst - 0.10}] [expr {$gate_reset + 0.145}] [expr {$y0 + $track_rst + 0.10}]
    port WL$r m2 [expr {$edge - 0.10}] [expr {$y0 + $track_high}]

    # Carry OUTB from its Metal2 track over to the twin on Metal3
    set outb_up [expr {$gate_2 - 0.50}]
    via2 $outb_up [expr {$y0 + $track_high}]
    rect m3 [expr {$outb_up - 0.145}] [expr {$y0 + $track_high}] [expr {$outb_up + 0.145}] [expr {$y0 + $track_rst + 0.10}]
    rect m3 [expr {$outb_up - 0.145}] [expr {$y0 + $track_rst - 0.10}] [expr {$twin_drain + 0.145}] [expr {$y0 + $track_rst + 0.10}]
}

# Draw the wells, ties, spines and predecode lines
proc straps {} {
    global bottom top rows pitch line_first line_step well_vddp well_shifter well_wordline
    global vddp_tie vdda_tie vss_tie_set vss_tie_reset vss_tie_hold vss_tie_edge hold_line
    foreach well [list $well_vddp $well_shifter $well_wordline] {
        rect nwell [lindex $well 0] $bottom [lindex $well 1] $top
    }
    set low [expr {$bottom + 0.19}]
    set high [expr {$top - 0.19}]
    set tie_low [expr {$bottom + 0.24}]
    set tie_high [expr {$top - 0.24}]

    # Add the VDDP spine and a tie below the first row
    lassign $vddp_tie tie_left tie_right
    rect nsd $tie_left $tie_low $tie_right 0.52
    foreach y {-0.01 0.33} {
        cut nsc [expr {($tie_left + $tie_right) / 2}] $y
    }
    rect m1 $tie_left $low $tie_right $high

    # Add the VDDA spine over its tie
    lassign $vdda_tie tie_left tie_right
    rect nsd $tie_left $tie_low $tie_right $tie_high
    rect m1 $tie_left $low $tie_right $high

    # Add the VSS spines, the outer two over continuous ties
    set spines {}
    foreach tie [list $vss_tie_set $vss_tie_reset $vss_tie_hold $vss_tie_edge] {
        lassign $tie tie_left tie_right
        set x [expr {($tie_left + $tie_right) / 2}]
        lappend spines $x
        rect m1 $tie_left $low $tie_right $high
        if {$tie eq $vss_tie_reset || $tie eq $vss_tie_hold} continue
        rect psd $tie_left $tie_low $tie_right $tie_high
        for {set r 0} {$r < $rows} {incr r} {
            foreach offset {0.23 0.57 0.91 1.25 1.59} {
                cut psc $x [expr {$r * $pitch + $offset}]
            }
        }
    }

    # Join the VSS spines across the VDDA wells, beyond the rows
    foreach y [list [expr {$bottom + 0.34}] [expr {$top - 0.37}]] {
        foreach x $spines {
            via $x $y
        }
        rect m2 [expr {[lindex $spines 0] - 0.145}] [expr {$y - 0.15}] [expr {[lindex $spines end] + 0.145}] [expr {$y + 0.15}]
    }

    # Run the predecode lines
    set names {P0_0 P0_1 P0_2 P0_3 P1_0 P1_1 P1_2 P1_3}
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {$line_first + $line_step * $k}]
        rect m2 [expr {$x - 0.10}] $low [expr {$x + 0.10}] $high
        port [lindex $names $k] m2 $x [expr {$high - 0.20}]
    }

    # Run the HOLD line on Metal3 over the hold gates
    rect m3 [expr {$hold_line - 0.10}] $low [expr {$hold_line + 0.10}] $high
    port HOLD m3 $hold_line [expr {$high - 0.20}]

    # Label the supplies on their spines
    foreach {name tie} [list VDDP $vddp_tie VDDA $vdda_tie VSS $vss_tie_set] {
        port $name m1 [expr {([lindex $tie 0] + [lindex $tie 1]) / 2}] [expr {$high - 0.20}]
    }
}

for {set r 0} {$r < $rows} {incr r} {
    row $r
}
straps

# Write the GDS that signoff reads
select top cell
gds write $target/wl_driver_column.gds
save $target/wl_driver_column.mag
puts "wrote $target/wl_driver_column.gds"
quit -noprompt
