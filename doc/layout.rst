Bitcell and array layout
========================

The bitcell is the 6T cell of the schematic drawn once, dense under the kit's
logic rules, by the short Magic Tcl script ``layout/bitcell.tcl``. Its pitch
is 3.27 um along the wordline by 1.16 um along the bitline, and 1.16 um is the
row pitch of everything that stands beside the array. The array tiles the cell
16 by 16 with rows and columns mirrored in pairs, between a tie row below the
first row and another above the last.

Cell outline
------------

The cell's outline runs from x = 0 to 3.27 um and from y = 0 to 1.16 um.
Shapes that neighbours share reach across it: the BL, BLB, VSSA and VDDA
contacts sit on the top and bottom edges, and the wordline contacts and the
VSSA lines on the left and right edges, so a mirrored neighbour lands on the
same shapes.

Two contacted poly pitches, 2 x (0.16 + 2 x 0.11 + 0.13) = 1.02 um, would set
the height. The pull-up's gate is 0.12 um longer than the pull-down's, and each
0.15 um pull-up widens to 0.30 um for its contacts 0.07 um away from its gate,
which brings the height to 1.16 um. The width is set by the well: the NMOS
strip at each edge must lie 0.31 um outside the well (NW.d) and the PMOS
0.31 um inside it (NW.c), twice over, and the gate contacts of the cross
couple sit in the gaps that this leaves.

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Net
     - Layer
     - Place in the cell (um)
   * - WL
     - Metal2
     - horizontal line at y = 0.47 to 0.69, centred on the row
   * - BL, BLB
     - Metal3
     - vertical lines centred at x = 0.42 and 2.85
   * - VDDA
     - Metal3
     - vertical line centred at x = 1.635
   * - VSSA
     - Metal3
     - vertical lines centred on the left and right edges, x = 0 and 3.27
   * - VSS
     - substrate
     - tied only in the array's tie rows
   * - Q, QB
     - Metal1
     - labelled at (0.60, 0.57) and (2.67, 0.59)

Because the wordline sits at the middle of the row, a mirrored row has it at
the same height. In the array, whose lower left corner is that of the bottom
tie row, wordline r lies at y = 1.16 (r + 1.5) um on Metal2 and leaves the
array's left edge there, where the driver column meets it.

Inside the cell
---------------

.. image:: bitcell.png
   :alt: The bitcell's wells, Activ, pSD, gate poly, contacts and Metal1

The left half holds MPG1, MPD1 and MPU1, and the right half is the left half
turned by 180 degrees about the cell's centre, so MPG2, MPD2 and MPU2 match
their twins shape for shape. Each NMOS strip runs along the bitline at the
cell's edge: the bitline contact, the access gate, the storage node contact,
the pull-down gate and the VSSA contact. The pull-up stands in the well at
the middle, on the same gate line as its pull-down. Each gate line leaves its
pull-up towards the other half, passes the end of the other pull-up's drain
0.07 um away, and is contacted in the gap between the other NMOS strip and
the well, where Metal1 of the other storage node reaches it. The wordline poly
of each access device is contacted on the cell's left or right edge, which a
mirrored neighbour shares, and a Metal1 strap lifts it to the Metal2
wordline.

.. list-table::
   :header-rows: 1
   :widths: 24 22 54

   * - Device
     - W/L (um)
     - Drawn
   * - MPG1, MPG2
     - 0.20/0.13
     - NMOS strip narrowed from 0.30 um, 0.07 um from the gate on both sides
   * - MPD1, MPD2
     - 0.30/0.13
     - full strip width
   * - MPU1, MPU2
     - 0.15/0.25
     - 0.30 um at the contacts, 0.15 um for 0.07 um either side of the gate

The schematic gives each device the junction areas and perimeters of this
drawing. A diffusion that two mirrored rows share (BL, BLB, VSSA, VDDA) counts
half to each cell, and the storage node's NMOS diffusion is split evenly
between the access device and the pull-down. The extracted array gives the
same figures.

The array
---------

``layout/bit_array.tcl`` places the tile that ``layout/bitcell.tcl`` saves
(``bitcell_tile``) 16 times in each of 16 rows. Row r is turned upside down
when r is odd, and column c is mirrored when c is odd, so the BL, BLB, VDDA
and VSSA contacts of two rows and the wordline contacts and VSSA lines of two
columns are shared. Instance xr{r}c{c} is the cell of row r and column c, as
in ``spice/bit_array.spice``, so the extracted storage nodes are named after
them (xr0c0_q). Column c lies between x = 3.27 c and 3.27 (c + 1) um and row r
between y = 1.16 (r + 1) and 1.16 (r + 2) um.

A tie row 1.16 um high ends every column below row 0 and, turned over, above
row 15 (``bitcell_ties``). It holds a substrate tie on each side of the well,
0.39 um of pSD gap from the pull-ups, and a well tie under the VDDA line.
Metal2 bars across the tie row join every VDDA line to the well ties and every
VSSA line to the others. The substrate (VSS) is tied nowhere else, and the
cells' NMOS sources stay on VSSA, apart from it, so that the array's source
can later be raised for retention without a redraw. The array is
52.32 um wide and 20.88 um high, and its farthest N+ Activ lies 9.6 um from a
substrate tie, against the 20 um of LU.b.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Port
     - Layer
     - Place in the array
   * - WL0 to WL15
     - Metal2
     - left edge, y = 1.16 (r + 1.5) um
   * - BL0 to BL15, BLB0 to BLB15
     - Metal3
     - bottom edge, at x = 3.27 c + 0.42 and 3.27 c + 2.85 um for even c,
       mirrored for odd c
   * - VDDA, VSSA
     - Metal2
     - bars of the bottom tie row at the left edge, y = 0.51 to 0.71 and
       0.10 to 0.30 um
   * - VSS
     - Metal1
     - substrate tie of the bottom tie row at the left edge

The lone cell
-------------

A cell alone has no tie of its own, so the kit's deck finds its well and its
NMOS outside the reach of a tie (LU.a and LU.b), and its substrate, the VSS
port, carries no label. The GDS of the lone cell (``bitcell``) is therefore
the tile between two tie rows of one column, drawn flat. LVS then finds VSS
where the array has it, on the substrate ties, and VSSA joined by the tie
rows' bar. The bitlines end at the cell, unlike the array's, so the lone
cell's extraction carries only its own bitline wire.

Verification of the cell and the array
--------------------------------------

The checks below come from ``signoff run signoff/bitcell.toml`` and
``signoff run signoff/bit_array.toml``, and the rule scripts from
``make rules``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - DRC, cell and array
     - 0 errors in the kit's KLayout deck, main and maximal rule sets. The
       density and antenna rules were not run.
   * - LVS, cell
     - 6 devices and 6 ports match the schematic
   * - LVS, array
     - 1,536 devices and 51 ports match ``spice/bit_array.spice``
   * - LU.b and wide-metal spacing
     - both hold in the project's rule scripts; no line is wide enough for
       the wide-metal rules to apply
   * - Planted fault
     - ``vssa_contact_missing`` (the pull-downs' VSSA contact left out of
       the tile) fails LVS of the array

The read static noise margin of the extracted cell, at VDDA 1.08 V, mean
minus 3 sigma of 200 samples (``cell_read_snm``, limit 50 mV):

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Extracted cell (mV)
     - Schematic before the drawing (mV)
     - Difference (mV)
   * - tt
     - 154.7
     - 156.4
     - -1.7
   * - ss_cold
     - 200.1
     - 200.2
     - -0.1
   * - ff_hot
     - 81.0
     - 84.6
     - -3.6
   * - sf_cold
     - 198.1
     - 199.0
     - -0.9
   * - fs_hot
     - 88.2
     - 91.4
     - -3.2

The schematic figures are those of the macro's CI run in the README. The
drawn cell has larger drain junctions on its storage nodes (the pull-up's
contact widening), which the schematic before the drawing left out.

The array's standby bench holds every wordline low through kit buffers, holds
every bitline at VDDA through a kit buffer and a 0 V source that counts its
current, and stores a checkerboard with ``.ic`` on the extracted storage
nodes. It averages the current over the last 20 ns of a 40 ns transient. At
ff_hot the cells draw 0.838 uA from VDDA and 0.438 uA from the bitlines,
1.276 uA in all against the stretch limit of 0.5 uA, which stays missed. The
macro's standby bench gave 1.457 uA from the four bit slices' VDDA, which also
feeds the precharge, the column muxes and the sense amplifiers. Every one of
the 256 cells still holds its data at the end of the run at tt, ss_cold and
ff_hot (``array_hold``), which also shows that the ``.ic`` lines and the
probes reach the extracted storage nodes.

The capacitance of one extracted bitline was measured by ramping BL0 of the
array from VDDA to 0 V in 1 ns through a 0 V source, with every wordline low
and every other bitline at VDDA, and dividing the mean current by the slope.
The estimate it replaces is the plan's: the drain junctions of 16 cells as
the schematic gave them before the drawing, and 40 um of wire at 0.15 fF/um,
measured the same way. These runs were made outside CI with ``signoff sim``
on a scratch configuration.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Extracted array (fF)
     - Plan's estimate (fF)
     - Ratio
   * - tt
     - 10.96
     - 8.55
     - 1.28
   * - ss_cold
     - 11.03
     - 8.59
     - 1.28
   * - ff_hot
     - 10.90
     - 8.51
     - 1.28

The bitline's wire is 8.4 fF of the extracted figure, about 0.4 fF/um,
because each Metal3 bitline runs 0.22 um from a VSSA line and its via
landings stand 0.23 um from every wordline. Each bitline couples 0.09 fF to
the wordline of each cell it crosses, and a wordline carries 17.3 fF of wire,
against the plan's 10.5 fF (70 um at 0.15 fF/um).

Rebuilding the cell and the array
---------------------------------

``make layout`` draws ``build/layout/bitcell.gds`` and then
``build/layout/bit_array.gds``, with the tile and tie row saved as ``.mag``
files beside them. ``make layout-png`` renders ``doc/bitcell.png`` from the
lone cell's GDS. Every shape of the tile is set at the top of
``layout/bitcell.tcl``'s ``tile`` procedure in um, and the right half follows
from the left, so you change a device on one side only. The array's script
repeats the pitch (3.27 by 1.16 um), which you must keep equal to the cell's.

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
     - 14.33
     - MNW, VSS tie, MNR, the hold twin MNHB, VSS tie, the hold MNH under
       the HOLD line, the wordline clamp MNWH, VSS tie and spine at the edge

The VDDP well and the shifter well are 5.55 um apart, well above the 1.8 um
that NW.b1 asks of wells on different nets. The two VDDA wells are 0.65 um
apart. The cell spans 34.43 um by 30.08 um. It reaches 0.44 um below the first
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
images about x = 29.35 um, the centre of the VSS tie between them, in their
active, contacts and gate contacts (at 27.40 and 31.30 um). Their drains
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
  34.10 um and one tie in each row between MNW and MNR and between MNHB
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
     - spines at x = 12.40, 24.29, 29.20 and 34.10 um, 0.30 um wide, joined
       by Metal2 below the first row and above the last
   * - HOLD
     - Metal3
     - vertical line at x = 31.20 to 31.40 um, over the MNH gate contacts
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
     - 1,035.65 um2 (wl_driver_column.area_um2), CI run of a9d7cca
   * - Wiring capacitance
     - 269.5 fF in all, capacitance only, CI run of a9d7cca
   * - LU.b and wide-metal spacing
     - both hold in the project's rule scripts (``make rules``), worst
       distance to a tie 4.5 um, and no line is wide enough for the
       wide-metal rules to apply

The figures of each net below were taken before the wordline inverter's NMOS
was widened to 3.0 um, which moved the hold devices 1.5 um outward, and were
not taken again.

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

The specification's level-shifter row runs on the extracted column in
``signoff run signoff/wl_driver_column.toml``, at VDDP 0.8 V, VDDA 1.32 V
and -40 C, with 200 mismatch samples, HOLD driven by the hold detector's
schematic and the drawn cell's extraction on every wordline. In the CI run of
commit a9d7cca every sample flipped, and the wordline rose in 0.575 ns
on average and 0.623 ns at mean plus 3 sigma, against 1.2 ns. An earlier
run on the column before the wordline inverter's NMOS was widened gave
0.550 ns at mean plus 3 sigma, and one before the hold devices were added
0.511 ns, both with schematic bitcells on the wordline.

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
