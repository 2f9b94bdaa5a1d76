Layout rule scripts
===================

Two of the kit's layout rules are measured by scripts of the project as well
as by the kit's DRC deck: the latch-up tie distance LU.b, with the tie reach
LU.d1 that decides what counts as a tie, and the spacing beside wide metal
lines (M1.e, M1.f, M2.e to M5.f and TM2.bR). Both scripts use the ``klayout``
Python module. Each reads a GDS file, flattens the cell
that you name, and prints its progress, one line for each violation with its
layer and place in um, and its results as ``name = number`` lines.

Running the scripts
-------------------

Run both scripts on every drawn block with::

    make rules

The blocks are listed in ``RULE_BLOCKS`` in the Makefile. Each block is read
from ``build/layout/<block>.gds``, with a top cell of the block's name, and
the target first draws any file that is missing. Today the list holds the
wordline driver column (``wl_driver_column``) alone, and each block that is
drawn later is added to it by name. The target fails if either script fails on
any block. You can run a script on any GDS file and cell yourself::

    python3 rules/latchup.py build/layout/wl_driver_column.gds wl_driver_column
    python3 rules/wide_metal.py build/layout/wl_driver_column.gds wl_driver_column

=========  ==================================================================
Exit code  Meaning
=========  ==================================================================
0          the rule holds everywhere in the cell
1          at least one violation, each listed above the results
2          the input cannot be checked, and no result is printed
=========  ==================================================================

An input cannot be checked when the file is missing, is not GDS (its first
record must be a GDS header), is truncated or garbled, or lacks the named
cell. ``latchup.py`` also stops when the cell holds no N+ Activ outside
NWell, or holds DigiSub, which it does not model. ``wide_metal.py`` also stops
when the cell holds none of Metal1 to Metal5 and TopMetal2, or holds a
non-rectilinear shape on one of them.

Latch-up tie distance
---------------------

LU.b requires every part of an N+ Activ area in the p-substrate to lie within
20 um of a substrate tie, and LU.d1 limits a substrate tie's Activ to 6 um
beyond its contacts. The script reads these layers of the kit's layer map.

===========  ======  =================================================
Layer        GDS     Use
===========  ======  =================================================
Activ        1/0     N+ areas and ties
Cont         6/0     contacts, from which a tie reaches
nSD block    7/21    removes Activ from N+
pSD          14/0    P+ implant, which removes Activ from N+
NWell        31/0    n-well, outside the substrate
PWell block  46/21   outside the substrate
DigiSub      60/0    refused
===========  ======  =================================================

An N+ area is Activ outside pSD, nSD block, NWell and PWell block, as in the
kit's own derivation. The channel under GatPoly stays part of the area,
because the kit's derivation keeps it and the rule covers any portion of N+
Activ. N+ Activ inside NWell (an n-well tap) is not an N+ area for this rule.

A P+ area is Activ under pSD, outside NWell and PWell block. The substrate
tie is the part of a P+ area that lies within 6 um of a Cont on it, measured
along paths inside the area's own Activ. A P+ area without a contact is not a
tie at all. The kit's deck counts such an area as well, but it ties the
substrate to nothing. The rest of a contacted P+ area, farther than 6 um from
every contact, breaks LU.d1. It is listed as a violation and does not count
as a tie for LU.b, so a long strip with a contact at one end ties the
substrate only near that end.

The reach of the contacts is grown in 0.1 um steps, each clipped to the
Activ, on a grid ten times finer than the layout's. The step is shorter than
the Activ space (0.21 um), so the reach never jumps to another area or across
the gap between two arms of one area. Along a straight strip the reach is
exact, and off the strip's axis it falls at most 3 nm short. Where the Activ
turns, a step can cut the inner corner, so the reach can run up to 0.04 um too
far for each inner corner that it rounds.

Distance for LU.b is Euclidean, from every point of an N+ area to the
nearest point of any tie. The ties are grown by a 256-sided polygon with its vertices on a
20 um circle, and any part of an N+ area left outside is a violation. The
polygon's sides fall up to 1.5 nm inside the circle, so a point that close to
the limit is flagged rather than passed. Note that the kit's deck grows the
ties in 0.5 um octagon steps and flags only an area that the grown ties do not
touch at all, so an area that reaches past 20 um with one end is flagged here
and not by the deck. The largest distance is found by bisection to 1 nm.

====================  =====================================================
Result                Meaning
====================  =====================================================
``lud1_violations``   parts of contacted P+ areas beyond 6 um of a contact
``lub_nplus_areas``   merged N+ areas in the substrate
``lub_ties``          contacted P+ areas in the substrate
``lub_violations``    N+ areas with any part beyond 20 um
``lub_worst_um``      largest distance from any N+ point to its nearest tie
====================  =====================================================

Each LU.b violation line gives the area's bounding box and its own largest
distance, and each LU.d1 line the bounding box of the far part. A cell with
N+ areas and no tie at all gives every area as a violation, and no
``lub_worst_um``.

Wide-metal spacing
------------------

The rules below are taken from the kit's rule table. A line counts as wide
where it is strictly wider than the width in the table, and the space applies
over a parallel run strictly longer than the run in the table.

=======  =========  =======  ==========  =========  ========
Rule     Layer      GDS      Width (um)  Run (um)   Space (um)
=======  =========  =======  ==========  =========  ========
M1.e     Metal1     8/0      0.3         1.0        0.22
M1.f     Metal1     8/0      10.0        10.0       0.6
M2.e     Metal2     10/0     0.39        1.0        0.24
M3.e     Metal3     30/0     0.39        1.0        0.24
M4.e     Metal4     50/0     0.39        1.0        0.24
M5.e     Metal5     67/0     0.39        1.0        0.24
M2.f     Metal2     10/0     10.0        10.0       0.6
M3.f     Metal3     30/0     10.0        10.0       0.6
M4.f     Metal4     50/0     10.0        10.0       0.6
M5.f     Metal5     67/0     10.0        10.0       0.6
TM2.bR   TopMetal2  134/0    5.0         50.0       5.0
=======  =========  =======  ==========  =========  ========

Only the drawing datatype is read, so pin and filler shapes do not count as
metal. TopMetal1 has no such rule. TopMetal2 inside IND (27/0) is exempt from
TM2.bR, as in the kit's table, while TopMetal2 outside IND still counts as a
neighbour.

The wide part of a layer is what remains after the merged metal is shrunk by
half the rule width and grown back by the same amount. A line of exactly the
rule width vanishes, and a line one grid step wider stays. The edges of the
wide part that face the same way are joined into one side across every step
shorter than the rule space, so a line drawn in stepped pieces is one line
with one side. From each side, the script looks straight out into the space,
up to twice the rule space, and records the distance to the nearest metal at
every point along it, from the piece of the side at that point. Points where
metal continues right at the side are inside the line and break the run. A
run is a stretch of the side along which metal faces it without a break, and
its space is the widest gap along that stretch. A run longer than the rule run with a space below the rule space is a
violation. The neighbour may be narrow, and may belong to the same polygon (a
notch or the hole of a ring).

The kit's deck takes the run as the common projection of one pair of facing
edges. A neighbour with a step in it, or a wide line drawn in stepped pieces,
is therefore several short runs in the deck and one long run here, so the
script is the stricter of the two. Where two
wide lines face each other, the space is seen from both edges and counted
once.

==============================  ==============================================
Result                          Meaning
==============================  ==============================================
``<rule>_wide_parts``           wide parts of the rule's layer
``<rule>_violations``           violations of the rule
``<rule>_margin_um``            smallest run space minus the rule space
``wide_metal_violations``       violations of all rules
``wide_metal_margin_um``        smallest margin of all rules
==============================  ==============================================

``<rule>`` is the rule name in lower case with an underscore (``m1_e``,
``tm2_br``). A rule whose layer is empty prints no lines. A margin is printed
only where some run longer than the rule run lies within twice the rule space
of a wide line, and it is negative where the rule is violated.

Tests
-----

``tests/test_latchup.py`` and ``tests/test_wide_metal.py`` build small
layouts with known answers and run the scripts on them. They place N+ areas
19.9 and 20.1 um from a tie, straight and diagonally, tie strips that run
5.99 and 6.01 um beyond a contact on either side, and spaces 0.01 um each
side of every rule space, lines on each side of the width thresholds, and runs
of exactly the rule run against a longer one. Two cases passed the scripts of commit
83d9433 and must fail here: a 0.5 um line on Metal1 and on Metal2 drawn as three
0.9 um pieces, the middle one 5 nm taller, 0.215 um from a narrow line over
2.7 um, and a 40 um tie strip with one contact at its end beside an N+ area
38 um from the contact. The kit's deck (tables latchup, metal1
and metaln) passed the Metal2 line and the strip as the tests draw them. Where a script picks the worst
of two cases, the cases are drawn in both orders. Missing, textual, truncated
and unnamed inputs must fail. Run them with::

    python3 -m pytest -q tests/test_latchup.py tests/test_wide_metal.py

Result on the driver column
---------------------------

The figures below come from ``make rules`` with the scripts as described
here, on the layout drawn by ``layout/wl_driver_column.tcl`` at commit
83d9433. Run ``make rules`` again after the layout changes.

==========================  ======================================
Result                      Figure
==========================  ======================================
N+ areas in the substrate   80
Contacted substrate ties    18
LU.d1 violations            0
LU.b violations             0
Largest distance to a tie   4.500 um (limit 20 um)
Wide parts, Metal1          0
Wide parts, Metal2          0
Wide-metal violations       0
==========================  ======================================

No wide-metal rule applies to the column yet. Its widest Metal1 and Metal2
lines are at most 0.3 um wide, which is not wider than the Metal1 threshold,
and it has no Metal3 to Metal5 or TopMetal2. The kit's deck, run on the same
file with its latchup, metal1, metaln and topmetal2 tables, reported no
violation either. Those tables hold LU.b but not LU.d1.
