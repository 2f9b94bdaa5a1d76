Wordline driver column layout
=============================

The wordline driver column holds the 16 row drivers of the macro, one for each
wordline, stacked at the planned bitcell height of 1.8 um. Each row is the
row_driver schematic drawn once: the post-decode NAND2 on VDDP, the
cross-coupled level shifter on VDDA with its hold device and the hold's
twin, and the wordline inverter with its clamp. A short Magic
Tcl script, ``layout/wl_driver_column.tcl``, draws every shape. It places the
16 rows by translation, so every row is identical and row r lies between
y = 1.8 r and 1.8 (r + 1) um.

.. image:: wl_driver_column.png
   :alt: Rows 0 and 1 of the driver column, with the predecode lines on the
         left and the wordlines leaving on the right

The picture shows rows 0 and 1 at full width (``make layout-png``).

Floorplan
---------

The column is built from vertical strips. Signals run left to right inside a
row, and the predecode lines, the supplies and the wells run the full height
of the column. The wordlines leave at the right edge, which faces the array.

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 52

   * - Strip
     - From x (um)
     - Width (um)
     - Contents
   * - Predecode lines
     - 0.00
     - 4.80
     - Metal2 lines P0_0 to P0_3 and P1_0 to P1_3 at a 0.65 um pitch, with
       the poly taps of each row
   * - VDDP well
     - 5.40
     - 2.15
     - VDDP tie and Metal1 spine, NAND2 pull-ups MPN0 and MPN1
   * - Substrate between the wells
     - 7.55
     - 5.55
     - NAND2 pull-downs MNN1 over MNN0, set side MNS1 over MNS0, VSS tie and
       spine
   * - Shifter well (VDDA)
     - 13.10
     - 2.60
     - MP1, VDDA tie and spine on the mirror line, MP2
   * - Wordline PMOS well (VDDA)
     - 16.35
     - 3.75
     - Well tie under the source strip, MPW
   * - Substrate at the array side
     - 20.10
     - 12.83
     - MNW, VSS tie, MNR, the hold twin MNHB, VSS tie, the hold MNH under
       the HOLD line, the wordline clamp MNWH, VSS tie and spine at the edge

The VDDP well and the shifter well are 5.55 um apart, well above the 1.8 um
that NW.b1 asks of wells on different nets. The two VDDA wells are 0.65 um
apart. The cell spans 32.93 um by 30.08 um. It reaches 0.44 um below the first
row and 0.84 um above the last, where the wells, the ties and the Metal2 bars
that join the VSS spines end.

Inside a row
------------

Every transistor has its gate poly running along the row, so its width lies
along x and needs no folding. The NAND2 and the set side are series pairs
that share the P0 and P1 gate lines, which run in poly from the predecode taps
through the VDDP well to the end of MNS. All sizes are those of the
schematic, each device in one finger.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Feature
     - y in the row (um)
     - Notes
   * - Source contacts of every device
     - 0.40
     - VDDP, VSS or VDDA strips in Metal1
   * - P0 and P1 gates of the series pairs
     - 0.59 to 0.72, 1.10 to 1.23
     - the node between them is contacted only in the pull-ups, for RST
   * - Gates of MPW, MNW, MNR, MNHB, MNH and MNWH
     - 0.62 to 0.75
     - drains at 0.94
   * - Gates of MP1 and MP2 (L = 0.5 um)
     - 0.62 to 1.12
     - drains at 1.34

Each row has three horizontal Metal2 tracks and one Metal3 track. The
boundary track carries the row's own RST on Metal2 and OUTB on Metal3, so two
adjacent rows never share it.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Track y (um)
     - Net
     - Span
   * - 0.91
     - OUT
     - from the MP1 gate past the MNR drain to the MNH drain
   * - 1.35
     - OUTB, then WL
     - OUTB from the set side to the MP2 gate, WL from MPW to the right edge
   * - 1.79
     - RST, and OUTB on Metal3
     - RST from the NAND2 to the MNR gate; OUTB from x = 15.20 um, where a
       via2 takes it up from its Metal2 track, to the MNHB drain

Mirrored shifter halves
-----------------------

MP1 and MP2 are mirror images about x = 14.40 um, the centre of the VDDA tie
between them. The mirror holds for their active, with the widening to 0.30 um
around each contact, their 0.5 um gates, their source and drain contacts and
their gate contacts at 13.10 and 15.70 um. The shifter well is symmetric about
the same line, so each PMOS lies 0.35 um from one well edge and 1.95 um from
the other. MPW sits in a well of its own for this reason. Had it shared the
shifter well, MP2 would have had well on both sides and MP1 would not.

The pull-downs of the two halves are placed on opposite sides of the shifter
well. The set side (MNS1 over MNS0, 3.0/0.13 each) lies left of it, the reset
side (MNR 1.6/0.13) right of it. They cannot be mirror images, since the
schematic sizes them differently.

The hold MNH on OUT and its twin MNHB on OUTB (1.0/0.13 each) are mirror
images about x = 27.85 um, the centre of the VSS tie between them, in their
active, contacts and gate contacts (at 25.90 and 29.80 um). Their drains
leave differently: MNH's through a via to the OUT track at its inner end,
MNHB's up a Metal1 strip to the Metal3 OUTB track. MNHB's gate is tied to its
source. Both are off while VDDP is up, so they add only their drain
junctions to each half. The wordline clamp MNWH (2.0/0.13) shares MNH's
gate line, takes its drain up to the wordline track and its source out to
the edge tie.

Ties and ports
--------------

Every well and every substrate area has its own tie, joined to its supply in
metal.

- The VDDP well has one tie between the P1 gate of a row and the P0 gate of
  the next, under its Metal1 spine.
- The shifter well has a continuous tie under the mirror line.
- The MPW well has one tie in each row, under the VDDA source strip.
- The substrate has continuous ties under the VSS spines at x = 12.40 and
  32.60 um and one tie in each row between MNW and MNR and between MNHB
  and MNH.

The worst distance from N+ Activ outside a well to a substrate tie is 4.5 um,
against the 20 um of LU.b.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Port
     - Layer
     - Place
   * - P0_0 to P0_3
     - Metal2
     - vertical lines at x = 0.15, 0.80, 1.45 and 2.10 um
   * - P1_0 to P1_3
     - Metal2
     - vertical lines at x = 2.75, 3.40, 4.05 and 4.70 um
   * - VDDP
     - Metal1
     - spine at x = 5.64 to 5.94 um
   * - VSS
     - Metal1
     - spines at x = 12.40, 22.79, 27.70 and 32.60 um, 0.30 um wide, joined
       by Metal2 below the first row and above the last
   * - HOLD
     - Metal3
     - vertical line at x = 29.70 to 29.90 um, over the MNH gate contacts
   * - VDDA
     - Metal1
     - spine at x = 14.25 to 14.55 um
   * - WL0 to WL15
     - Metal2
     - right edge, y = 1.8 r + 1.35 um

Row r takes P0_i and P1_j with r = 4 j + i, as in the schematic.

Verification
------------

The checks below come from ``signoff run signoff/wl_driver_column.toml`` on
the layout that ``make layout`` writes, and every figure from the extracted
layout.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Check
     - Result
   * - DRC
     - 0 errors in the kit's KLayout deck, main and maximal rule sets. The
       density and antenna rules were not run.
   * - LVS
     - 224 devices and 28 ports match the schematic
   * - Area
     - 990.53 um2 (wl_driver_column.area_um2)
   * - Wiring capacitance
     - 251.8 fF in all, capacitance only
   * - LU.b and wide-metal spacing
     - both hold in the project's rule scripts (``make rules``), worst
       distance to a tie 4.5 um, and no line is wide enough for the
       wide-metal rules to apply

.. list-table:: Wiring capacitance of each net, extracted, every capacitor on the net
   :header-rows: 1
   :widths: 40 60

   * - Net
     - Capacitance (fF)
   * - OUT of a row
     - 4.9 to 5.0, of which 1.85 to its own wordline
   * - OUTB of a row
     - 4.5, of which 1.06 to its own RST
   * - RST of a row
     - 4.7 to 6.4
   * - WL, inside the column
     - 5.0 to 5.2
   * - HOLD
     - 8.6
   * - P0 and P1 lines
     - 6.6 to 10.0

Most of a predecode line's capacitance couples to its neighbours along its
30 um of Metal2. The lines are 0.65 um apart for this reason, since at a
0.45 um pitch a line carried 14 fF. The OUT track now runs beside the
wordline track up to MNH, and the OUTB route on Metal3 lies over RST. Both
couplings help the wordline rise early in a power-up ramp, which MNWH holds
down (Design failures, Wordline rose early in the power-up ramp).

The specification's level-shifter row was run on the extracted column by
``signoff run signoff/wl_driver_column.toml``, at VDDP 0.8 V, VDDA 1.32 V
and -40 C, with 200 mismatch samples and HOLD driven by the hold detector's
schematic. Every sample flipped. The wordline rose in 0.514 ns on average and
0.550 ns at mean plus 3 sigma, against 1.2 ns, and fell in 1.597 ns on
average and 1.702 ns at mean plus 3 sigma. Before the hold devices were
added the same run gave 0.511 ns at mean plus 3 sigma. The schematic
comparison of the earlier layout was not repeated. The bitcells of the bench
are simulated from their schematic, since they have no layout yet.

Rebuilding
----------

To draw the column and write ``build/layout/wl_driver_column.gds`` (and a
``.mag`` copy for Magic), run::

    make layout

The script runs in Magic with the kit's technology, and the recipe fails if
the script stops before its last line. To render the picture above from the
new GDS, run::

    make layout-png

Then check the layout and simulate the row with::

    signoff run signoff/wl_driver_column.toml --only drc,lvs,pex --out build/layout_work/run -j 2
    signoff sim signoff/wl_driver_column.toml level_shifter --corner ss_cold --out build/layout_work/sim -j 2

All coordinates are in um at the top of the script, one variable for each
strip, and the four Metal2 tracks follow them. A change of a strip's x moves
only the shapes of that strip, so you must keep the spacings between strips
yourself and rerun the DRC.
