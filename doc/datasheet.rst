sokwl datasheet
===============

sokwl is a synchronous 64-word by 4-bit SRAM macro for IHP SG13G2, built from
sg13_lv MOS transistors only. Its periphery runs from the logic rail VDDP
(0.8 to 1.32 V) and its 16 by 16 array of 6T cells from the array rail VDDA
(1.08 to 1.32 V), so you can scale the logic rail of your microcontroller down
to 0.8 V and still read and write the memory. VDDP must never exceed VDDA. A
rising CLK edge starts an access. The address, the data and the write enable
are latched at that edge, the high phase of CLK is the access and the low
phase precharges the bitlines. Every measured figure in this datasheet comes
from a transistor-level ngspice run, and each one names the run that made it.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 68

   * - Pin
     - Direction
     - Domain
     - Function
   * - CLK
     - input
     - VDDP
     - A rising edge starts an access. The high phase is the access, the low
       phase the precharge.
   * - CE
     - input
     - VDDP
     - Static enable. While CE is low, no wordline, precharge edge or sense
       enable toggles.
   * - WE
     - input
     - VDDP
     - 1 writes, 0 reads. Latched at the rising edge of CLK.
   * - A0 to A5
     - input
     - VDDP
     - Word address. A1 and A0 select one of four columns in each bit, A3 and
       A2 the predecoded line P0, A5 and A4 the clock-gated line P1. Latched at
       the rising edge of CLK.
   * - D0 to D3
     - input
     - VDDP
     - Write data, latched at the rising edge of CLK.
   * - Q0 to Q3
     - output
     - VDDP
     - Read data. Q holds its value until the next read resolves.
   * - VDDP
     - supply
     - 
     - Periphery rail, 0.8 to 1.32 V.
   * - VDDA
     - supply
     - 
     - Array rail, 1.08 to 1.32 V, never below VDDP.
   * - VSS
     - supply
     - 
     - Common ground of both rails.

The subcircuit is ``sokwl`` in ``spice/sokwl.spice``, with the pins in the
order CLK, CE, WE, A0 to A5, D0 to D3, Q0 to Q3, VDDP, VDDA, VSS.

Supplies and power-up
---------------------

The input latches, the predecoders, the column decoder, the clock gating and
the output latches run from VDDP. The bitcells, the precharge, the column mux,
the sense amplifiers and the wordline drivers run from VDDA, and every signal
that crosses from VDDP to VDDA does so through a cross-coupled level shifter.
Legal supply pairs have VDDP no higher than VDDA.

Bring VDDA up first and VDDP second, and hold CLK and CE low until VDDP is up.
Ramp VDDP from 0 V to its value over 50 ns or longer, at power-up and when it
returns after a loss, and start the first access 100 ns or more after VDDP is
up. HOLD falls only once VDDP has passed the release voltage, and then through
a 0.15/1 um NMOS, so after a faster rise HOLD can still be up at the first
clock edge, and the first read then returns wrong data. The project's benches
support no shorter figures: ``power_up`` ramps VDDP over 2 us and makes no
access, and ``supply_loss`` brings VDDP back over 50 ns and makes its next
access 100 ns later, a write that lands at ss_cold and ff_hot (below). No
bench reads first after VDDP comes up.
While VDDP is absent, a hold detector on VDDA drives one HOLD line high, and
a 1.0/0.13 um NMOS in every level shifter and row driver holds the shifter's
output inactive: every wordline low, every read column deselected, the
precharge on and sense enable off. No wordline opens and no bitline is
discharged. The ``power_up`` bench ramps
VDDA from 0 V over 2 us with VDDP at 0 V, then ramps VDDP over 2 us, with
every input held low by a driver on VDDP. In the CI run of commit bd12abf
the VDDA current, averaged over 10 ns windows, peaked at 46.4 to 71.9 uA at
tt, sf_cold and fs_hot and 114.7 uA at ff_hot, and the run at ss_cold
stopped with "timestep too small"; the highest wordline reached 170.1 mV
(sf_cold), well below the threshold of the access devices.
One open row on precharged bitlines would draw several hundred microamperes
for as long as it stayed open. The ff_hot peak misses the project's 100 uA
(Shifter hold, below).

Shifter hold
------------

The detector compares VDDP with VDDA through a 0.15/24 um PMOS, whose gate is
on VDDP, against an NMOS on VDDP, with a weak feedback PMOS that gives 130 to
160 mV of hysteresis. A detector whose only input is VDDP cannot be off at
every legal pair, because its PMOS sees VDDA - VDDP, up to 0.52 V. Its
current while VDDP is up is at most 45.9 nA, at ff_hot with VDDP 0.8 V and
VDDA 1.32 V. When it trips, a PMOS pulls HOLD up at once and a latch on VDDA
takes over and keeps HOLD up. The latch is reset only through an NMOS gated
by VDDP, so HOLD falls only once VDDP is back. Early in a VDDA ramp, before
the detector's PMOS conducts, a MOS capacitor of 100 um2 of gate starts the
latch in its held state, and a 6/0.5 um PMOS then carries HOLD with VDDA. A 2.0/0.13 um clamp on HOLD holds each wordline low. Every device of
the macro, the detector's included, is an sg13_lv MOS transistor.

HOLD asserts when VDDP falls below the trip voltage and releases when VDDP
rises above the release voltage. The assertion time is taken from the start
of a 10 ns fall of VDDP to 0 V until HOLD reaches 90% of VDDA. The figures
come from the ``hold_detector`` bench (schematic) in the CI run of commit
bd12abf, whose VDDP falls and rises over 10 us, at each corner's own VDDP and
at VDDA 1.08 and 1.32 V.

.. list-table:: Hold detector, VDDP falling and rising, at VDDA 1.08 V / 1.32 V
   :header-rows: 1

   * - Corner
     - VDDP (V)
     - Trip (mV)
     - Release (mV)
     - Assertion (ns)
     - Current, VDDP up (nA)
   * - tt
     - 1.0
     - 344 / 376
     - 484 / 509
     - 43.7 / 34.4
     - 0.250 / 0.944
   * - ss_cold
     - 0.8
     - 439 / 486
     - 600 / 624
     - 44.6 / 32.1
     - 0.0297 / 4.02
   * - ff_hot
     - 1.32
     - 231 / 231
     - 369 / 369
     - 19.1 / 19.1
     - 22.6 / 22.6
   * - sf_cold
     - 0.8
     - 437 / 469
     - 575 / 597
     - 38.8 / 30.8
     - 0.164 / 17.7
   * - fs_hot
     - 1.08
     - 221 / 253
     - 362 / 387
     - 48.7 / 38.3
     - 5.99 / 7.79

At ff_hot, whose VDDP is 1.32 V, the bench raises VDDA to 1.32 V for the 1.08 V
point, so both figures come from the same run.

.. list-table:: Hold detector current at ff_hot over the legal supply pairs (nA, both rails)
   :header-rows: 1

   * - VDDP (V)
     - VDDA 1.08 V
     - VDDA 1.32 V
   * - 0.8
     - 21.1
     - 45.9
   * - 1.08
     - 18.4
     - 23.3
   * - 1.32
     - 
     - 22.6

If VDDP is lost during an access, HOLD resets the open row and the column
select. In the ``supply_loss`` bench VDDP falls to 0 V in 10 ns, 3 ns into a
read and again into a write, stays at 0 V for 100 ns and comes back over
50 ns with CLK low. The write starts 100 ns after VDDP is back from the first
loss, as above. Every wordline is below 10% of VDDA within 44.1 ns (ss_cold)
and 12.9 ns (ff_hot) of the start of the fall, and all 256 cells hold their
data, the written word with its new data (``supply_loss`` in the same CI
run, extracted array and driver column).

In the ``power_up`` bench of the same run, the peak VDDA current, averaged
over 10 ns, is 114.7 uA at ff_hot, against the project's 100 uA, and 46.4 to
71.9 uA at tt, sf_cold and fs_hot; the ss_cold run stopped. The current grows
while VDDP rises towards the release voltage with HOLD still up, most likely
through shifters whose inputs already ask for their active side against their
holds (it has not been split by device), peaks as HOLD falls and settles at
a few microamperes within 20 ns (ngspice on the ff_hot deck of the detector
before its last change, with HOLD saved). The row stands open in
``signoff/pending`` (Design failures, Power-up current past its limit at
ff_hot).

The shifters' start at power-up is checked on their own, with 200 mismatch
samples at fs_hot and ff_hot (``power_up_shifters``): the row driver with its
wordline, the precharge shifter and driver, the four read column selects and
their drivers and the sense chain's read shifter, each with its load, while
VDDA ramps over 2 us with VDDP at 0 V. From half of VDDA on, every output
stays on its inactive side in every sample. Over the whole ramp the highest
output was 80.5 mV (fs_hot) and 106.2 mV (ff_hot), while VDDA was still under
half its value, where no device of the array conducts.

Operation
---------

Set A, WE and, for a write, D before the rising edge of CLK by at least the
setup time and hold them for the hold time after it. The input latches are
transparent while CLK is low and close at the rising edge. They open again
only after the wordline of the access has fallen, so you can change the inputs
right after the hold time.

Read cycle
   With WE low at the rising edge, the addressed wordline rises on VDDA, the
   four columns of each bit develop a bitline split and the column mux passes
   the addressed one to the sense amplifier. Sense enable comes from a replica
   of the predecoder, row driver and wordline, followed by an inverter chain on
   VDDA, so it tracks the wordline at every supply pair. Q changes to the read
   data one clock-to-Q time after the edge and holds it until the next read
   resolves. When CLK falls, the wordline falls and the bitlines are
   precharged.

Write cycle
   With WE high at the rising edge, the write driver of each bit pulls one
   bitline of the addressed column low during the high phase of CLK and the
   addressed wordline writes the cell. The sense amplifier is not enabled in a
   write, so Q keeps the data of the last read. The ``q_hold_on_write`` row
   measures Q, read as 0, during a write of 1 to the same word. It moved by at
   most 0.0002 mV at any corner in the CI run of commit a9d7cca, against a
   limit of 80 mV.

Chip enable
   CE gates the internal clock in a NAND2 with CLK. With CE low, CLK edges
   start no access, and no wordline, precharge edge or sense enable toggles.
   A change of CE while CLK is high would start or cut short an access, so
   change CE only while CLK is low. The benches hold CE high in the function
   runs and low in the standby run, and no bench changes CE during
   operation.

Timing
------

All times are in ns at the macro pins, with every input driven through a kit
buffer (``sg13g2_buf_2``) and CLK's edges timed at VDDP/2. Each corner runs at
its own supplies and temperature.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - VDDP (V)
     - VDDA (V)
     - Temperature (C)
   * - tt
     - typical
     - 1.0
     - 1.2
     - 27
   * - ss_cold
     - slow
     - 0.8
     - 1.08
     - -40
   * - ff_hot
     - fast
     - 1.32
     - 1.32
     - 125
   * - sf_cold
     - slow NMOS, fast PMOS
     - 0.8
     - 1.08
     - -40
   * - fs_hot
     - fast NMOS, slow PMOS
     - 1.08
     - 1.08
     - 125

Setup and hold
~~~~~~~~~~~~~~

The setup and hold times come from ``make -j5 timing`` (the ``input_timing``
bench of ``benches/timing.toml``, logs in ``build/timing/CORNER.log``), run
outside CI. For each pin group the search
moves only that group, one trial a step, over 4 to -1 ns of setup or 2 to -3
ns of hold in seven halvings, and every word of the live bit slice is checked
at the end of each trial. Each figure is the last passing value and lies within
0.04 ns of the first failing one. The row group is A2 alone and the column
group A0 alone. **A5, A4, A3 and A1 were not searched.** They enter the same
latch cell and predecoder cell as A2 and A0, but their own times were not
measured, so allow them the larger of the row and column figures and keep a
margin. D0 to D3 move together.

.. list-table:: Setup and hold (ns)
   :header-rows: 1

   * - Corner
     - Setup A2
     - Setup A0
     - Setup D
     - Setup WE
     - Hold A2
     - Hold A0
     - Hold D
     - Hold WE
   * - tt
     - 0.12
     - 0.20
     - 0.07
     - 0.07
     - 0.03
     - 0.02
     - 0.07
     - 0.07
   * - ss_cold
     - 0.33
     - 0.38
     - 0.30
     - 0.26
     - 0.08
     - 0.07
     - 0.08
     - 0.08
   * - ff_hot
     - 0.11
     - 0.15
     - 0.04
     - 0.04
     - 0.03
     - 0.03
     - 0.03
     - 0.03
   * - sf_cold
     - 0.27
     - 0.29
     - 0.23
     - 0.24
     - 0.15
     - 0.13
     - 0.15
     - 0.11
   * - fs_hot
     - 0.11
     - 0.28
     - 0.04
     - 0.04
     - 0.03
     - 0.02
     - 0.03
     - 0.03

Clock and access
~~~~~~~~~~~~~~~~

The clock minimums come from the ``clock_high``, ``clock_low`` and
``clock_cycle`` benches of the CI run of commit a9d7cca. Each runs one sequence
of five accesses that holds every ordered pair of access kinds: a read of word
46, a read of word 0, a write to word 63, a write to word 20 and a read of
word 39, each on another row and another column than the access before and
with the opposite data, and checks every read and every cell of the live bit
slice at the end. Each bisects on a log scale in five trials, from 8 ns high
(at 8 ns low), 8 ns low (at 8 ns high) or a 16 ns cycle at 50% duty, down to
0.1, 1.0 or 2.0 ns. The figure is the shortest trial that passed, and the
value in parentheses the longest below it that failed. Clock to Q is the
slowest of the 64 reads of the ``checkerboard`` bench in the same run, at the
corner's own supplies, from CLK at VDDP/2 to Q at VDDP/2.

.. list-table:: Clock (ns)
   :header-rows: 1

   * - Corner
     - Min CLK high
     - Min CLK low
     - Min cycle
     - Clock to Q
   * - tt
     - 0.30 (0.26)
     - 3.44 (3.22)
     - 6.87 (6.44)
     - no figure
   * - ss_cold
     - 1.18 (1.03)
     - 6.17 (5.78)
     - 12.34 (11.56)
     - 3.27
   * - ff_hot
     - 0.15 (0.13)
     - 2.33 (2.18)
     - 4.65 (4.36)
     - 0.72
   * - sf_cold
     - 0.89 (0.78)
     - 4.76 (4.46)
     - 9.51 (8.92)
     - 2.29
   * - fs_hot
     - 0.26 (0.23)
     - 3.91 (3.67)
     - 7.83 (7.34)
     - 1.28

The low phase needs more time than the high phase at every corner, because
the wordline falls only after CLK falls and the bitlines must then be
precharged before the next edge. **Below the minimum, a read returns stale
data or a written cell keeps its old value, and an access can also corrupt
words that were not addressed.** At tt with 8 ns high and 2.18 ns low, the
read of word 0 right after the read of word 46 failed, and words 0, 1, 2 and
23 lost their data, though 1, 2 and 23 had not been addressed. Keep every
phase and the cycle above the figures of the corner you run at, with margin.
Clock to Q was measured with 8 ns high and 8 ns low. The function benches run
8 ns high, 8 ns low and a 16 ns cycle, and the project's rows hold every
corner to 6.4, 6.4 and 12.8 ns; at ss_cold the minimum low time and cycle
come within 4% and 4% of those rows.

The read access over the supply grid of the ``read_path`` bench is drawn
below. The grid point VDDP 1.32 V with VDDA 1.08 V is not a legal pair, and
the bench runs it at 1.32/1.32 V by raising VDDA. That point is therefore left
out of the 1.08 V curve and appears only in the 1.32 V one.

.. figure:: read_access.png
   :alt: Clock to Q against VDDP at VDDA 1.08 V and 1.32 V, one curve a corner

   Clock to Q against VDDP, from the ``read_path`` grid runs of the CI run of
   commit bd12abf (``scripts/datasheet_plots.py``).

At VDDP 0.8 V the slow corner reads in 3.259 ns at VDDA 1.08 V and in
2.86 ns at 1.32 V. The specification's limit of 6 ns holds at VDDP
0.8 V, VDDA 1.08 V, slow corner, at -40 C (3.259 ns) and 125 C (2.520
ns).

Energy and standby current
--------------------------

Energies are the averages over the 64 writes and the 64 reads of the
``checkerboard`` bench (a checkerboard written to all 64 words and read back,
one access per 16 ns cycle), drawn from both rails together. Standby currents
are taken with CE low and the clock stopped, after the operating point has
settled. All figures are from the CI run of commit bd12abf.

.. list-table:: Energy per access (pJ, both rails)
   :header-rows: 1

   * - Corner
     - Read
     - Write
   * - tt
     - 1.491
     - 1.566
   * - ss_cold
     - 1.076
     - 1.155
   * - ff_hot
     - 2.471
     - 2.649
   * - sf_cold
     - 1.098
     - 1.193
   * - fs_hot
     - 1.408
     - 1.510

The specification holds both energies to 4 pJ at tt only (VDDP 1.0 V, VDDA
1.2 V, 27 C).

.. list-table:: Standby current at ff_hot (VDDP 1.32 V, VDDA 1.32 V, 125 C)
   :header-rows: 1

   * - What
     - Bench
     - Current (uA)
   * - 256 bitcells alone, bitlines precharged, every wordline low
     - ``standby``
     - 1.455 from VDDA
   * - Whole macro, CE low, clock stopped
     - ``standby_macro``
     - 2.94 from VDDA, 2.13 from VDDP, 5.07 in all

The whole macro draws the currents below at ff_hot over the legal supply
pairs (``standby_macro``, same run). The bench raises VDDA to 1.32 V where the
grid pairs VDDP 1.32 V with VDDA 1.08 V.

.. list-table:: Whole-macro standby current at ff_hot, CE low (uA, VDDA + VDDP)
   :header-rows: 1

   * - VDDP (V)
     - VDDA 1.08 V
     - VDDA 1.32 V
   * - 0.8
     - 2.574 + 1.423 = 3.998
     - 2.960 + 1.423 = 4.383
   * - 1.08
     - 2.571 + 1.783 = 4.354
     - 2.937 + 1.743 = 4.680
   * - 1.32
     - 
     - 2.936 + 2.135 = 5.070

The array figure misses the specification's stretch goal of 0.5 uA. With
sg13_lv devices the 256 off pull-downs alone leak about 0.51 uA. Leakage is
highest at the fast corner and 125 C, which is why both rows are judged
there. The standby benches were not run at the other corners.

Results
-------

The tables below give every row of the specification and of the project at
every corner and supply point where it is judged, from the CI run of commit
bd12abf, and the rows of the three drawn blocks' own configurations. The
netlist column says what was simulated: in "schematic, extracted array, cell,
column" every block of the periphery is simulated from its schematic with
estimated wire loads, and the array, the lone bitcells and the wordline driver
column from their layouts, extracted with capacitance only. The rows of
``model_agreement`` come from the yield model, which is held to the
transistors' split of its own read.

.. include:: results_table.rst

Bitcell read margin
-------------------

.. figure:: read_snm_butterfly.png
   :alt: Butterfly curves of the bitcell at ff_hot, VDDA 1.08 V

   Butterfly curves of mismatch sample 1 at ff_hot, VDDA 1.08 V, the corner
   with the smallest read SNM, from the ``read_snm`` bench of the CI run of
   commit bd12abf, extracted cell (``scripts/datasheet_plots.py``). The bench
   has no mismatch-free run, so sample 1 is drawn.

The read SNM is the side of the largest square in the smaller lobe. The 200
samples at ff_hot give a mean minus 3 sigma of 81.0 mV on the extracted
cell, against the specification's 50 mV (84.6 mV on the schematic cell before
the drawing).

Read-failure probability
------------------------

.. figure:: read_failure.png
   :alt: log10 of the read-failure probability against VDDP at VDDA 1.08 V and 1.32 V

   log10 of the probability that one read of one bit fails, from the yield
   model in the CI run of commit bd12abf (``scripts/datasheet_plots.py``).

The yield model (Yield model, Equations) integrates the cell current over
the wordline of one simulated read up to sense enable, and holds the split
against the sense offset, the cell current's spread and the wordline
driver's delay spread. Its split is within 10.2% of the transistors' at
every corner's own supplies, on the extracted array. It predicts Gaussian tails far below anything that a
Monte Carlo run can show, so read its figures as margins rather than as
failure rates.

.. list-table:: Read margin from the yield model
   :header-rows: 1

   * - Corner
     - Split, model (mV)
     - Margin at own supplies (sigma)
     - Worst margin over the legal range (sigma)
     - log10 failure per bit, worst
   * - tt
     - 547.1
     - 19.7
     - 18.5
     - -76.1
   * - ss_cold
     - 468.2
     - 13.0
     - 12.0
     - -32.6
   * - ff_hot
     - 568.4
     - 26.7
     - 24.7
     - -134.1
   * - sf_cold
     - 426.5
     - 13.8
     - 13.0
     - -38.4
   * - fs_hot
     - 521.7
     - 19.3
     - 18.9
     - -79.2

The worst legal pair is VDDP 0.8 V with VDDA 1.32 V at every corner, where
the wordline driver is slowest against the array rail. Even there the split
is more than 12 sigma above the offset.

Wordline driver column
----------------------

.. figure:: wl_driver_column.png
   :alt: The drawn driver column

   Rows 0 and 1 of the drawn wordline driver column, which spans 34.43 um by
   30.08 um, with the predecode lines on the left and the wordlines leaving
   on the right (Wordline driver column layout).

Decoder path effort
-------------------

The row decoder is predecoded. A3 and A2 go through ``predecoder`` (a 2:4
decoder of NAND3 gates and output inverters, with its enable tied high) to the
lines P0_0 to P0_3, and A5 and A4 through a second one, whose enable is the
gated clock, to P1_0 to P1_3. Each row driver takes one P0 and one P1 line.
Its select edge enters the level shifter through two 3.0 um NMOS in series
(MNS0 on P0, MNS1 on P1), which pull the shifter node OUTB down against the
shifter's 0.22/0.5 um PMOS, and the wordline inverter drives WL high on VDDA.
The static NAND2 of the row (MPN0, MPN1, MNN0, MNN1) drives only the reset
device MNR of the shifter's other half, so it is a side load of the P lines
and not a stage of the rising path. In logical-effort terms the series pair
with the shifter PMOS is the row's NAND2, a ratioed one.

The path below runs from the output inverter of the A2 address latch to
wordline 0, when A2 falls. Its address bit is inverted inside the predecoder,
so it has six stages. The rows selected by a high address bit (wordline 1 when
A2 rises) skip that inverter and have five.

The device figures, efforts and stage delays below come from ``make decoder``
on the design before the shifter holds were added and before the wordline
inverter's NMOS MNW was widened from 1.5 to 3.0 um (Design failures, Idle
wordlines on the drawn array add up past the select check). They were not
taken again. The wider MNW adds about 1.5 um of gate to OUTB, the output of
stage 5, and each hold twin adds a 1.0 um drain junction to each half of the
shifter, so stage 5 now carries more load than the tables show.

.. list-table:: Stages, A2 falling, row 0
   :header-rows: 1

   * - Stage
     - Cell and devices (W in um, L 0.13 um unless given)
     - Rail
     - Output edge
   * - 1
     - ``input_latch`` output inverter, MPQ 1.2, MNQ 0.6
     - VDDP
     - A2L falls
   * - 2
     - ``predecoder`` address inverter, MPA0 1.5, MNA0 1.0
     - VDDP
     - A0B rises
   * - 3
     - ``predecoder`` NAND3, PMOS 0.9, three NMOS 1.8 in series
     - VDDP
     - Y0B falls
   * - 4
     - ``predecoder`` output inverter, MPY0 3.2, MNY0 1.3
     - VDDP
     - P0_0 rises
   * - 5
     - ``row_driver`` ratioed NAND2, MNS0 and MNS1 3.0 in series against MP1 0.22/0.5
     - input VDDP, output VDDA
     - OUTB falls
   * - 6
     - ``row_driver`` wordline inverter, MPW 2.4, MNW 3.0 (1.5 in the figures below)
     - VDDA
     - WL0 rises

Device figures
~~~~~~~~~~~~~~

Gate capacitances and on-currents were measured in the kit's models by the
``decoder_path`` bench (``benches/decoder.toml``, ``make decoder``), not
taken from a table. The gate capacitance is the charge that a 1 ns ramp
delivers to the gate over the rail, divided by the rail, with source, drain
and bulk at the rail where the channel forms, so it holds the channel and
both overlaps. The on-current is the drain current at gate and drain on the
rail. The stacks are measured as stacks: the NAND3 pull-down with its drain on
VDDP, and the shifter's set pair and its PMOS with OUTB held at VDDA/2.

.. list-table:: Device figures (L 0.13 um unless given)
   :header-rows: 1

   * - Figure
     - tt, 1.0/1.2 V, 27 C
     - ss_cold, 0.8/1.08 V, -40 C
     - ss_cold, 0.8/1.32 V, -40 C
   * - NMOS gate, on VDDP (fF/um)
     - 1.627
     - 1.471
     - 1.471
   * - PMOS gate, on VDDP (fF/um)
     - 1.386
     - 1.237
     - 1.237
   * - NMOS gate, on VDDA (fF/um)
     - 1.688
     - 1.589
     - 1.658
   * - PMOS gate, on VDDA (fF/um)
     - 1.428
     - 1.333
     - 1.385
   * - Access device, 0.2 um, on VDDA (fF)
     - 0.346
     - 0.323
     - 0.338
   * - Shifter PMOS gate, 0.22/0.5 um, on VDDA (fF)
     - 1.005
     - 0.886
     - 0.961
   * - NMOS on-current, VDDP (uA/um)
     - 226.9
     - 54.3
     - 54.3
   * - PMOS on-current, VDDP (uA/um)
     - 121.2
     - 32.4
     - 32.4
   * - NAND3 pull-down, 3 x 1.8 um (uA)
     - 148.0
     - 33.6
     - 33.6
   * - Set pair, 2 x 3.0 um, OUTB at VDDA/2 (uA)
     - 368.7
     - 90.2
     - 92.5
   * - Shifter PMOS MP1, OUTB at VDDA/2 (uA)
     - 13.6
     - 10.3
     - 18.7

Branching and electrical effort
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each node's load is the gate capacitance of everything that it drives, from
the device figures above, plus its wire. The P0 line, OUTB and the
column's part of the wordline take their wire from the extracted column, which
holds 243.7 fF of wiring in all (8.3 fF on P0_0, 2.8 fF on OUTB of row 0 and
3.6 fF on WL0). These figures predate the hold devices, after which OUTB
carries 4.5 fF and WL0 5.0 fF, and the path effort was not recounted. The
wordline across the array takes the estimate of the
bitcell schematic, 0.6 fF a cell scaled by the corner's wire factor, so
9.6 fF at tt and 10.6 fF at ss_cold for its 16 cells. The branching is the
node's whole load over the on-path input.

.. list-table:: Node loads at tt (ss_cold in parentheses), fF
   :header-rows: 1

   * - Node
     - On-path input
     - Other loads
     - Whole load
     - Branching
   * - A2L
     - address inverter 3.71 (3.33)
     - two NAND3 inputs for Y1 and Y3, 8.36; the latch's own feedback, 1.32;
       the latch's complement inverter, 2.64, whose output A2L_B drives
       nothing
     - 16.01 (14.40)
     - 4.32 (4.33)
   * - A0B
     - NAND3 input for Y0, 4.18 (3.76)
     - NAND3 input for Y2, 4.18
     - 8.35 (7.52)
     - 2.00
   * - Y0B
     - output inverter, 6.55 (5.87)
     - none
     - 6.55 (5.87)
     - 1.00
   * - P0_0
     - MNS0 of row 0, 4.88 (4.41)
     - MNS0 of rows 4, 8 and 12; the static NAND2 of all four rows, 2.41
       each; extracted wire, 8.32
     - 37.48 (34.64)
     - 7.68 (7.85)
   * - OUTB
     - wordline inverter, 5.96 (5.58)
     - gate of the shifter PMOS MP2, 1.00; extracted wire, 2.82
     - 9.78 (9.29)
     - 1.64 (1.66)
   * - WL0
     - 
     - 32 access gates, 11.08 (10.34); wire, 13.15 (14.11)
     - 24.23 (24.45)
     - 

The electrical effort of the path is the wordline load over the input of the
latch's output inverter (2.64 fF at tt, 2.37 fF at ss_cold), so H = 9.18 at
tt and 10.33 at ss_cold.

Logical effort and path effort
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each stage's logical effort is taken for its edge on this path. It is the
stage's input capacitance over that of an inverter with the 2:1 PMOS to NMOS
ratio of ``inv_x1`` that drives the same current on that edge, from the
on-currents above. For the ratioed NAND2, the current is the set pair's less
that of MP1, and the effort is scaled by VDDA/VDDP, because the stage moves
OUTB over the VDDA swing with a drive set by VDDP.

.. list-table:: Logical effort g, stage effort f = g h, and path effort, row 0
   :header-rows: 1

   * - Stage
     - g, tt
     - g, ss_cold
     - g, ss_cold at 0.8/1.32 V
     - f, tt
     - f, ss_cold
   * - 1 latch output inverter
     - 1.00
     - 1.00
     - 1.00
     - 6.07
     - 6.08
   * - 2 address inverter
     - 1.12
     - 1.12
     - 1.12
     - 2.53
     - 2.54
   * - 3 NAND3
     - 1.46
     - 1.54
     - 1.54
     - 2.28
     - 2.40
   * - 4 predecoder output inverter
     - 0.93
     - 0.93
     - 0.93
     - 5.33
     - 5.49
   * - 5 ratioed NAND2 into the shifter
     - 0.85
     - 1.03
     - 1.36
     - 1.71
     - 2.16
   * - 6 wordline inverter
     - 1.09
     - 1.09
     - 1.09
     - 4.44
     - 4.79

.. list-table:: Path effort F = G B H
   :header-rows: 1

   * - Path and condition
     - G
     - B
     - H
     - F
     - Optimum N = log4 F
     - Stages
     - F^(1/N) at those stages
   * - Row 0, tt
     - 1.41
     - 109.0
     - 9.18
     - 1,415
     - 5.2
     - 6
     - 3.35
   * - Row 0, ss_cold
     - 1.81
     - 113.1
     - 10.33
     - 2,111
     - 5.5
     - 6
     - 3.58
   * - Row 0, ss_cold at 0.8/1.32 V
     - 2.39
     - 112.2
     - 10.52
     - 2,822
     - 5.7
     - 6
     - 3.76
   * - Row 1, tt
     - 1.26
     - 50.6
     - 9.18
     - 585
     - 4.6
     - 5
     - 3.57
   * - Row 1, ss_cold
     - 1.61
     - 52.5
     - 10.33
     - 871
     - 4.9
     - 5
     - 3.87

Stage delays
~~~~~~~~~~~~

The delays come from the ``decoder_path`` bench, run outside CI with
``signoff sim benches/decoder.toml decoder_path`` at ``--corner tt`` and
``--corner ss_cold``, which ``make decoder`` repeats, and once more at ss_cold
with ``--at vdda=1.32``. Each run took 11 to 15 CPU seconds on the sources of
commit 80c5bb1 with the bench added. The bench holds the A2 to A5 address
latches open and drives CLK and A2 through kit buffers. CLK goes through the
clock gate and clock driver, with the other loads that CLK and CLKI carry in a
read (the latch enable gate, the write clock gate, the sense-enable chain and
the estimated CLKI wire), to the P1 predecoder. Both predecoders drive the
extracted driver column, whose wordlines 0 and 1 each carry 16 bitcells with
their bitlines at VDDA. CLK rises first and opens row 1 through P1_0, then A2
falls and opens row 0 with P1_0 high, then A2 rises and opens row 1 again.
Each delay is taken between the 50% points of its input and output, on the
rail of each node. For scale, the FO4 delay of a minimum inverter, measured
with the same models for planning and not rerun here, is 120 ps on VDDP and
79 ps on VDDA at tt, and 438 ps on VDDP and 126 ps on VDDA at ss_cold.

.. list-table:: Stage delays, row 0 (A2 falling)
   :header-rows: 1

   * - Stage
     - tt (ps)
     - tt (FO4 of its rail)
     - ss_cold (ps)
     - ss_cold (FO4 of its rail)
   * - Latch input, A2 to QN (not in the path effort)
     - 102
     - 0.85
     - 304
     - 0.69
   * - 1 latch output inverter
     - 137
     - 1.14
     - 426
     - 0.97
   * - 2 address inverter
     - 98
     - 0.81
     - 369
     - 0.84
   * - 3 NAND3
     - 108
     - 0.90
     - 379
     - 0.86
   * - 4 predecoder output inverter
     - 96
     - 0.80
     - 287
     - 0.66
   * - 5 ratioed NAND2 into the shifter
     - 60
     - 0.50
     - 270
     - 0.62
   * - 6 wordline inverter (VDDA)
     - 61
     - 0.77
     - 124
     - 0.98
   * - A2 pin to WL0 at VDDA/2
     - 660
     - 
     - 2,159
     - 
   * - P0_0 to WL0 at 90% of VDDA
     - 188
     - 
     - 478
     - 

The five-stage path of row 1 takes 549 ps at tt and 1,762 ps at ss_cold from
the A2 pin to WL1, so the rows with a low address bit are 111 ps (tt) and
397 ps (ss_cold) slower to select. At ss_cold with VDDA 1.32 V, stage 5 of
row 0 takes 299 ps and stage 6 99 ps.

An access starts from CLK, and its wordline rises when P1 follows the clock.
The clock path has six stages from the CLK pin, and P1 enters the row through
the upper device of the set pair (MNS1), whose lower device is already on.

.. list-table:: Stage delays, clock path to row 1 (CLK rising)
   :header-rows: 1

   * - Stage
     - tt (ps)
     - ss_cold (ps)
   * - Clock gate, ``nand2_x1`` with CE, CLK to CLKI_B
     - 88
     - 307
   * - Clock driver, ``inv_x4``, to CLKI
     - 132
     - 425
   * - P1 predecoder NAND3, enable input
     - 90
     - 356
   * - P1 predecoder output inverter, to P1_0
     - 94
     - 292
   * - Ratioed NAND2 into the shifter, through MNS1
     - 48
     - 208
   * - Wordline inverter (VDDA)
     - 59
     - 123
   * - CLK pin to WL1 at VDDA/2
     - 510
     - 1,711

Large-array assumptions at 16 rows and two rails
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Decoder sizing by logical effort for a large array assumes one supply, static
gates of fixed effort, a wire-dominated wordline and a path long enough to
reach its optimum number of stages. At 16 rows and two rails these
assumptions fare as follows.

- **The level shifter is a ratioed stage whose effort depends on VDDP against
  VDDA.** The set pair, driven from VDDP, must overcome MP1, which is driven
  from VDDA. MP1 takes 3.7% of the set current at tt (1.0/1.2 V), 11.5% at
  ss_cold (0.8/1.08 V) and 20.2% at ss_cold with VDDA 1.32 V, so the stage's
  logical effort goes from 0.85 to 1.03 and 1.36, and its delay from 60 ps to
  270 ps and 299 ps. No single value of g describes this stage.
- **Stages on VDDP and on VDDA have different FO4.** The FO4 of VDDP is 1.52
  times that of VDDA at tt and 3.48 times at ss_cold. Logical effort gives
  every stage the same effort because it assumes one time constant. With two,
  the fastest path gives the VDDA stage an effort larger than the VDDP stages'
  by that ratio, so a sizing that is best at tt is not best at ss_cold. In the
  design the wordline inverter carries f = 4.4 to 4.8 and takes 61 ps at tt and
  124 ps at ss_cold, while the VDDP stages 1 to 4, at efforts of 2.3 to 6.1,
  take 96 to 137 ps at tt and 287 to 426 ps at ss_cold.
- **The wordline wire is short.** The wordline crosses 16 cells, about 64 um
  at the bitcell schematic's estimate of 4 um a cell. Its wire is 13.2 fF at
  tt, 54% of the wordline load, so the load is neither gate-dominated nor
  wire-dominated. Its resistance is small. As a Metal1 line of the kit's
  minimum width of 0.16 um, at the highest Metal1 sheet resistance in the
  kit's Magic extraction rules (135 mohm per square), its 400 squares give
  54 ohm, and even with the whole 24 fF load at the far end the RC product is
  1.3 ps, against 61 to 124 ps for the wordline inverter. The wire is a lumped
  capacitance, and neither repeaters nor wire sizing apply. The array is not
  drawn, so this wire is an estimate.
- **The path length, by contrast, is not short of its optimum.** The optimum
  stage count log4 F is 5.2 at tt and 5.5 at ss_cold for the six-stage path
  of row 0, and 4.6 and 4.9 for the five-stage path of row 1, so both paths
  have about the right number of stages, at a stage effort of 3.35 to 3.87.
  The count is set by the logic (latch, complement, NAND3, polarity, shifter)
  rather than chosen from F, and it happens to fit.
- **The stage efforts are far from equal.** Logical effort asks for 3.35 at
  every stage of row 0 at tt. The design has 6.07, 2.53, 2.28, 5.33, 1.71 and
  4.44. The two largest sit on the nodes with the heaviest side loads. A2L
  carries two NAND3 inputs beside the on-path inverter, the latch's own
  feedback and the latch's complement inverter, whose output is unused
  (branching 4.3). P0_0 carries four rows, each with its 3.0 um set device and
  the static NAND2 of the reset side, and 8.3 fF of wire (branching 7.7).
- **The two halves of a predecode pair have different paths.** The complement
  of each address bit is made inside the predecoder, so the rows selected by
  a low bit have one stage more, 660 ps against 549 ps at tt and 2,159 ps
  against 1,762 ps at ss_cold from the A2 pin to the wordline.
- **The address path does not set the access time.** A wordline rises only
  when its P1 line rises too, and P1 follows the clock. The address path
  starts while the clock is low, and its length shows only in the setup
  time. From the CLK pin to P1_0 takes 0.40 ns at tt and 1.38 ns at ss_cold,
  and from the A2 pin to P0_0 0.54 ns and 1.77 ns. The A2 setup time of
  0.12 ns at tt and 0.33 ns at ss_cold is close to the difference of the two,
  0.14 ns and 0.39 ns. A decoder sized for the address path alone would
  therefore be sized for the setup time, and the access time is set by the
  clock path, whose largest stage is the clock driver into CLKI (132 ps at tt,
  425 ps at ss_cold).

The stage delays and device figures above come from the schematics of the
latch, clock and predecoder cells and from the extracted driver column. The
logical efforts and branchings are computed from those device figures and are
estimates. The path effort of the clock path was not counted.
