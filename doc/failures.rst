Design failures
===============

Each failure met while building sokwl, with its cause and the fix. Figures
name the run that gave them and come from the schematic unless stated.

Whole-macro benches took hours
------------------------------

The first walking run (8 accesses) took 12 CPU minutes, which put the
128-access checkerboard at about two hours. Most of it went in two places.
Each deck checked its preset in a short transient of its own, and the
operating point of every transient, with ``.ic`` on 512 storage nodes, cost
about 0.15 s per Newton iteration against 12 ms without them. The ``tran``
step of 0.1 ns also capped the timestep through the idle half of each cycle.

Each whole-macro deck now runs one transient, checks the preset inside it
just before the first edge, and asks for a 1 ns step, so the timestep grows
between edges. The walking run now takes 3 minutes, and the checkerboard at
tt about 30 CPU minutes (``signoff sim signoff/sokwl.toml checkerboard
--corner tt``, with a few other runs beside it).

Checkerboard close to its time limit in CI
------------------------------------------

In the whole run of ``.ci/run`` on a fresh clone, ``signoff run`` used all
eight cores, and the tt checkerboard took 3583 s of analysis time against
the bench's 60 minutes, with the same 85,261 Newton iterations as when run
alone. Eight ngspice runs side by side share the machine's memory bandwidth.
``make test`` then passed ``-j`` with two cores fewer than the machine
had. That step was never tried in a whole run, because KLU and the capped
step (next section) changed the cost first. ``make test`` now uses every
core again, and in the whole run of ``.ci/run`` after those changes the
five checkerboards, side by side with other runs on all eight cores, took
1,982 to 2,213 s each against the bench's 60 minutes (README, Simulation
cost).

Checkerboard stopped with "timestep too small"
----------------------------------------------

With ``method=gear`` and the default tolerances, the checkerboard stopped at
three corners with "timestep too small" at ``xsokwl.xcontrol.clki_b``, the
output of the clock gate: ss_cold at 1586.6 ns, ff_hot at 540.9 ns and fs_hot
at 413.5 ns. tt and sf_cold ran to the end. The power-up run at sf_cold
stopped the same way at 1012.8 ns, while VDDP was still at 0 V. Each stop was
repeatable to the picosecond, and the step had been cut to about 1e-21 s, far
below anything the circuit does. In the one run whose waveforms were saved
(ff_hot with ``rshunt=1e12``, stopped at 252.9 ns), CLKI_B had settled at
VDDP 0.9 ns before the stop, and only CLKD had begun to fall.

None of the following cured it. With 100 Newton iterations per timepoint
(``itl4``) or ``gmin=1e-10`` the run stopped at the same time. With
``rshunt=1e12``, trapezoidal integration, a 1.5 fF wire estimate on CLKI_B or
backward Euler (``maxord=1``) it stopped at another time or corner, the last
one on the CLK pin at fs_hot.

Tighter tolerance (``reltol=1e-4``) let the power-up run at sf_cold finish,
but the checkerboard had not finished after its 60 minutes at tt, ss_cold,
ff_hot and fs_hot, with five runs side by side on this machine.

The cure was the solver and a cap on the step, with every tolerance at its
default. Every whole-macro transient now runs with ``.options method=gear
klu`` and a maximum step of 0.1 ns (1 ns in the power-up run, whose ramps
last microseconds). The last step accepted before each stop had been long
(186 ps at ff_hot) and ended in fast switching, a wordline and the replica
wordline falling, and the Newton iterations of the next timepoint never
converged however far the step was cut. A capped step keeps each edge
within a few timepoints of the last converged solution. With these
settings the checkerboard read 256 of 256 bits at all five corners, with
every preset held and no wrong select (``signoff sim signoff/sokwl.toml
checkerboard --corner NAME``, five runs side by side with three other
simulations on eight cores, schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - Newton iterations
     - timepoints
     - CPU s
   * - tt
     - 108,814
     - 30,351
     - 2,095
   * - ss_cold
     - 99,720
     - 25,171
     - 1,956
   * - ff_hot
     - 111,236
     - 33,412
     - 2,210
   * - sf_cold
     - 101,153
     - 26,556
     - 2,004
   * - fs_hot
     - 104,002
     - 29,581
     - 2,004

Power-up figure moved with the tolerance
----------------------------------------

With the default tolerance the power-up run read a peak VDDA current of
26 uA at ff_hot and 14 uA at fs_hot, and with ``reltol=1e-4`` 107 uA and
274 uA. The figure was the largest single sample of the VDDA current, so
it depended on how finely the step resolved a short pulse.

The pulse was found in a run at fs_hot with ``reltol=1e-4`` that saved
every node. When VDDP reaches about 0.37 V the column decoder selects
column 0, its read select shifter flips and CSR_B0 falls, so the read
mux of column 0 in each slice joins the sense nodes and read lines (then
at 0.65 to 0.78 V) to bitlines precharged to VDDA. The charge that
flows is about 50 fC, and the pulse lasts under a nanosecond. It is real
and harmless, and its sampled peak depends on the step (51.6 uA at the
default tolerance, 65.5 uA with ``reltol=1e-4``, fs_hot).

The row that this bench guards is meant to catch an open row on
precharged bitlines, which draws several hundred microamperes for as long
as it stays open. The bench now reports the peak of the VDDA current
averaged over 10 ns windows, which keeps such a current in full and no
longer depends on the step:

.. list-table::
   :header-rows: 1

   * - corner
     - default tolerance
     - ``reltol=1e-4``
     - single sample, default and 1e-4
   * - ff_hot
     - 27.58 uA
     - 27.82 uA
     - 102.8 and 108.4 uA
   * - fs_hot
     - 14.74 uA
     - 14.73 uA
     - 51.6 and 65.5 uA

The default-tolerance figures come from ``signoff sim signoff/sokwl.toml
power_up --corner NAME`` and the others from a copy of the same run deck
whose only change was the option, both with KLU and a 1 ns maximum step,
on the schematic after the shifter holds were changed (see Static current
in the shifter holds). The highest wordline agreed to 0.01 mV under both
settings (136.4 mV at ff_hot, 129.9 mV at fs_hot).

Static current in the shifter holds
-----------------------------------

The power-up hold of each control shifter was an always-on 0.15/8 NMOS on
its output, which conducted whenever that output was high. One read
column select shifter is always selected, and the sense chain's shifter is
high whenever WE is low, so the macro drew about 5.7 uA from VDDA in
standby, four times what the array leaks.

The hold's gate is now a node that is at VDDA only while VDDP is absent.
A weak PMOS (0.15/4) from VDDA and an NMOS with its gate on VDDP form it
inside the shifter. A single shifter with its output high draws 18 nA at
ff_hot (1.32/1.32 V) against 2.87 uA before, and 23 nA at ss with 0.8/1.32
V, where the weak PMOS sees 0.52 V (one-shifter runs of the netlisted cell,
ngspice). The row driver keeps its always-on hold, because its output is
high only during the access of that row. The whole macro with CE low draws
2.86 uA from VDDA and 2.13 uA from VDDP at ff_hot (``signoff sim
signoff/sokwl.toml standby_macro --corner ff_hot``, schematic).

Offset search stopped on a balanced latch
-----------------------------------------

At the crossing of slow transistors with light passives (ss, -40 C,
0.8/1.08 V, best-case resistors and capacitors), one of 200 samples of
``sense_offset`` printed no offset, so the row had no figure. The
bisection had reached a split of -7 mV, within a fraction of a millivolt
of that sample's offset, and at the end of sense enable both outputs were
still below half of VDDA. The bench treated that as a broken amplifier.

A latch this close to balance is expected to resolve late, so the bench
now takes a split that leaves the amplifier undecided during the bisection
as the offset itself. The two ends of the search range must still give a
clean decision, or the run fails. Rerun on that sample's deck with the
new control section, it reads -7 mV at 250 mV below VDDA and -4.5 mV at
400 mV (ngspice on the deck that signoff wrote, schematic). Samples that
never meet a balanced point give the same figure as before.

Input timing search stopped at the default time limit
-----------------------------------------------------

The first ``make -j5 timing`` stopped at every corner after 30 minutes,
which is signoff's limit for a bench that sets none. Each corner's search
runs 72 whole-macro transients of bit slice 0 (eight searches of nine
steps), about 40 s each with five runs side by side, so a corner needs
about 50 minutes. ``benches/timing.toml`` now gives the bench 120
minutes, and ``clock_timing`` (22 transients) has 45 in the macro's
configuration. The second run finished at every corner in 45 to 50
minutes of wall time, 2,681 to 2,963 s of run time a corner.

One schematic sample of the column bench stopped
------------------------------------------------

In the comparison run of the column's wordline rise on its schematic
(``signoff sim signoff/wl_driver_column.toml level_shifter --corner
ss_cold --schematic``, 200 samples), sample 119 stopped with "timestep too
small" at ``xbuf0.net1``, the inside of the kit buffer that drives the
bench's select input. Its mean and sigma were taken over the other 199
samples (Wordline driver column layout). The cause was not looked into.
The same bench on the extracted column, which is the one that the rows
judge, ran all 200 samples to the end in every run since, in CI too.

Yield model's bitline capacitance taken on a slow ramp
------------------------------------------------------

The first yield model took the bitline capacitance from a ramp of 0.1 V/ns
on the forced bitline, with the wordline off, and predicted a split of
540 mV at tt where the transistors of the same read gave 725.5 mV, 25.5%
low (ngspice on the model's decks with the tt header and the extracted
column). On that ramp the capacitance read 22 fF near VDDA and up to 30 fF
between 0.5 and 0.85 V. A read pulls the bitline down at about 3 V/ns, and
at that rate the read mux, the RBL wire and the amplifier inputs follow the
bitline only through the mux device's resistance, so they add less than
their full capacitance. The ramp now falls at the rate at which the
column's own read current would discharge 20 fF, and the capacitance is
taken from it. The same read then gave 717.0 mV, 1.2% low, and a ramp of
0.5 ns gave 2.4% low.

Planted cell fault too weak to be caught
----------------------------------------

The first form of the circuit fault for the yield model entered the cell
pull-downs at the access devices' width, 0.2 um, a cell ratio of 1. The
read SNM, mean minus 3 sigma over 200 samples at ff_hot and VDDA 1.08 V,
fell from 84.6 mV to 60.8 mV and still met its 50 mV limit. At 0.15 um it
gave 49.94 mV, a catch by 0.06 mV that any change of the pull-ups would
undo. The fault now enters the pull-downs at the pull-ups' size, 0.15/0.25
um, as if the pull-up had been copied and only its type changed, and the
same run gives 8.1 mV (each ``signoff sim signoff/sokwl.toml read_snm
--corner ff_hot --samples 200 --at vdda=1.08`` on a patched copy).

Shifter holds too weak to reset a latch
---------------------------------------

Each level shifter held its output low at power-up with a 0.15/8 um NMOS,
about 8 times weaker than the 0.22/0.5 um latch PMOS, so the hold could tip
a balanced start but not reset a latched shifter. The column selects also
carried their inverter on OUT, whose gate coupling to VDDA pulled OUT up
while VDDA ramped. At fs_hot 2 of 75 samples of one row driver with a read
column select and the precharge shifter latched the column select active at
power-up, and at tt a loss of VDDP during an access left a wordline at
1.2 V for 2 us and more (Design review, R19). The hold generator inside
each control shifter also drew more as VDDP fell below VDDA, about 150 nA a
shifter at 0.8/1.32 V at ff_hot (Design review, R20).

Every shifter and row driver now has a 1.0/0.13 um NMOS from OUT to VSS,
gated by one HOLD line, and its off twin on OUTB. At VDDA 1.32 V with OUTB
at 0 V it sinks 20 times the current of the latch PMOS at sf_cold and 29
times at ff_hot (operating points of the devices, ngspice). One detector in
the control block drives HOLD, and the column selects and the sense chain's
read shifter took their loads from OUTB (since changed: A column's deselect
overlapped the next select at ss_cold). The ``power_up_shifters`` and
``supply_loss`` benches check the result.

Hold released too close to the lowest VDDP
------------------------------------------

The first hold detector had a 0.15/1 um feedback PMOS. At ss, -40 C, with
VDDA 1.32 V, HOLD asserted when VDDP fell below 494 mV but released only when
it rose above 723 mV, 77 mV under the lowest legal VDDP, with no mismatch
applied. A 0.15/4 um feedback PMOS keeps 110 to 150 mV of hysteresis and
releases at 623 mV there, the highest of the corners (one-detector runs
with a 10 us VDDP ramp each way, ngspice, schematic).

The hold detector asserts only once VDDA is above about 0.4 V (ff, 125 C)
to 0.6 V (ss, -40 C), where its PMOS starts to conduct. Below that the
shifters drift with leakage, and in the power-up bench an output reached
up to 510 mV at fs_hot while VDDA was still under about half its value
(291 mV once HOLD had its capacitor, next entry).
Nothing in the array conducts at those levels, so the bench checks the
outputs from half of VDDA on and prints the early peak beside it.

Wordline rose early in the power-up ramp
----------------------------------------

With the switched hold in place of the row driver's always-on 0.15/8 um
device, the whole-macro ``power_up`` bench at fs_hot read a highest wordline
of 321.3 mV against the project row's 200 mV (148.9 mV before), with the
extracted column (``signoff sim signoff/sokwl.toml power_up --corner
fs_hot``). A rerun with more saves put the peak at 0.6 us, while VDDA was at
0.32 V and HOLD still at 0.6 mV. The detector's PMOS conducts only from about
0.4 V of VDDA at the fast corners and 0.6 V at the cold ones, so HOLD could
act only from there. Before that, OUT stays low, but OUTB lags VDDA behind
its capacitance, and the wordline inverter, its input halfway, lets WL
follow VDDA. The extraction makes it worse, because the OUT track now runs
beside the wordline for 9 um (1.86 fF, in phase with WL) and the Metal3
OUTB route runs over RST (1.06 fF).

The column alone with its wordline loads and the detector, VDDA ramped over
2 us with VDDP at 0 V, gave these highest wordlines (mV) in one-run block
benches (ngspice, the kit's models at the corners' supplies, extracted
column unless stated):

.. list-table::
   :header-rows: 1

   * - Variant
     - fs_hot
     - tt
     - ss_cold
     - sf_cold
     - ff_hot
   * - column before the hold devices, its own 0.15/8 um device on OUT
     - 172
     - 161
     - 202
     - 174
     - 151
   * - switched hold only
     - 317
     - 486
     - 321
     - 437
     - 408
   * - as above, both new couplings removed from the netlist
     - 245
     - 329
     - 277
     - 
     - 
   * - detector with skewed stages and a 4/5 um PMOS capacitor from HOLD to
       VDDA
     - 213
     - 361
     - 316
     - 424
     - 169
   * - as above, with a 2.0/0.13 um NMOS from WL to VSS gated by HOLD
     - 156
     - 387
     - 308
     - 416
     - 147
   * - the 0.15/8 um always-on device on OUT restored beside the switched
       hold
     - 210
     - 173
     - 193
     - 
     - 
   * - 1.0 pF MIM capacitor from HOLD to VDDA and the 2.0/0.13 um wordline
       clamp, drawn
     - 28
     - 89
     - 146
     - 154
     - 99

A MOS capacitor could not hold HOLD up, because at a few hundred millivolts
it is in depletion. The MIM capacitor keeps HOLD at about 90% of VDDA from
the start of the ramp, and the clamp MNWH then holds the wordline, whatever
OUTB does. Both were kept, until the capacitor was replaced by a latch and
MOS capacitors (Hold capacitor was not a MOS device). The capacitor's charge
left VDDA when HOLD released: with a 0.6/0.13 um MN2 in the detector's last
inverter that took 116.4 uA (fs_hot) and 125.1 uA (sf_cold) over 10 ns in
``power_up``, against the 100 uA of ``power_up_current``, so MN2 became
0.15/1 um and the release took about 50 ns. The whole-macro ``power_up``
runs of that design read 21.3 (fs_hot) to 118.4 mV (sf_cold) and 37.8 to 85.4 uA
(ff_hot).

The whole-macro power-up at ss_cold then stopped with "timestep too small"
at 1.31 us on the detector's SENSE node, while the detector flipped early in
the ramp. With the estimated wire of 10 um on SENSE and SENSE_B, which the
schematic lacked, the same run finished.

Hold twin shorted to OUT in the layout
--------------------------------------

In the first drawing of the hold twin, the via that takes OUTB up to
Metal3 sat on the OUTB track at x = 15.20 um, right over MP2's drain
contact, so its Metal1 pad joined OUTB to OUT in every row. LVS reported
64 PMOS against 80 and OUTB with two NMOS drains too many. The take-off
is now a via2 alone, on Metal2, with no Metal1 under it. The same run found
the Metal1 pad of the HOLD gate contact and the Metal2 pads of the new via
stacks under their minimum areas (M1.d, M2.d), which are now 0.093 and
0.152 um2.

SAE fell before SAE_B rose
--------------------------

At the end of a read, SAE fell 46 ps (tt) and 77 ps (ss_cold) before
SAE_B rose, because SAE_B came from SAE's own enable through one inverter
more. For that time the sense nodes could reconnect to the bitlines while
the output stage still followed them. SAE_B's first stage is now a NOR2 of
SAEN and D3, the node one inverter ahead of DLY, so SAE_B rises before DLY
falls and falls only after SAEN, behind SAE.

In a block bench of the sense chain into four sense amplifiers (one run a
corner, schematic, ngspice), SAE_B now rises 69 ps (tt) and 104 ps (ss_cold)
before SAE falls, and falls 66 and 116 ps after SAE rises. Clock to SAE moved
by +23 ps (tt) and +45 ps (ss_cold), 3 to 5% at every corner, part of it the
hold devices on the replica row. ``read_path`` at ss_cold, -40 C, on the
final design prints 103 ps (SAE_B rising before SAE falls) and 108 ps (SAE_B
falling after SAE rises), and 3.245 ns of access against 3.174 ns in the CI
run before the change.

Standby stretch
---------------

The three attempts below aimed the array's standby current at the
stretch row's 0.5 uA. They were run on copies of the design with their own
decks, which are not part of the project, and none of them is kept, so the
row stands unmet at 1.457 uA (``standby`` at ff_hot in the CI run).

Longer pull-ups for standby current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The array draws 1.457 uA from VDDA at ff_hot in the ``standby`` bench,
against 0.5 uA in the stretch row. Operating points of one cell and of one
slice without its cells (ff, 125 C, 1.32 V, schematic, ngspice) account for
all of it:

.. list-table::
   :header-rows: 1

   * - source
     - each
     - array
   * - off pull-down (0.3/0.13)
     - 2.05 nA a cell
     - 0.525 uA
   * - off access device on the precharged bitline (0.2/0.13)
     - 1.71 nA a cell
     - 0.438 uA
   * - off pull-up (0.15/0.25)
     - 1.12 nA a cell
     - 0.288 uA
   * - gate current of the devices that are on
     - 0.11 nA a cell
     - 0.028 uA
   * - slice periphery on VDDA (sense amplifier about 30 nA, column mux and
       write driver about 13 nA)
     - 44.7 nA a slice
     - 0.179 uA

In the kit's models an off NMOS leaks more as its channel gets longer. At
0.3 um width it draws 2.06 nA at 0.13 um, 5.35 nA at 0.18 um and 10.8 nA at
0.25 um, and the least current is at 0.2 um width (1.71 nA). A longer
pull-down therefore raises the figure, and a narrower one saves at most
0.09 uA while it takes the cell ratio from 1.5 to 1.0. An off PMOS 0.15 um
wide falls from 1.14 nA at 0.25 um to 0.48 nA at 0.5 um, so the pull-ups
were lengthened instead.

The read SNM falls with the pull-up, because a weaker pull-up lowers the
trip point of the inverter that holds against the read disturb:

.. list-table::
   :header-rows: 1

   * - pull-up
     - standby, ff_hot
     - read SNM, ff_hot
     - read SNM, fs_hot
   * - 0.15/0.25
     - 1.457 uA
     - 84.6 mV
     - 91.4 mV
   * - 0.15/0.35
     - 1.353 uA
     - 69.0 mV
     - 79.4 mV
   * - 0.15/0.50
     - 1.290 uA
     - 53.7 mV
     - 66.8 mV

The first row is the CI run. The others come from ``signoff sim
signoff/sokwl.toml standby --corner ff_hot`` and ``signoff sim
signoff/sokwl.toml read_snm --corner NAME --samples 200 --at vdda=1.08``
(mean minus 3 sigma) with the changed bitcell, on the schematic. tt and the
cold corners were not run with the longer pull-ups. Their read SNM was 156
to 200 mV in the CI run. The bitcell is not drawn, so its area was not
measured, and a longer pull-up must still fit the 1.8 um row pitch that the
drawn driver column follows.

Not kept. A 0.5 um pull-up saves 11% of the current and leaves 3.7 mV of
read SNM margin at ff_hot. A 0.35 um pull-up saves 7% for 16 mV of margin.

Floating bitlines in standby
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the precharge off while CE is low, the bitlines float and settle where
the currents into them and out of them balance. A copy of the ``standby``
deck with PCH_B held high, and no other change, reads 1.245 uA at ff_hot
(schematic), and the bitlines that it records sit at 0.342 V. The access
devices of the cells that hold 0 on a bitline, and the column mux and write
driver below it, pull the bitline down faster than the off precharge devices
restore it. Most of the 0.21 uA saved comes from those access devices, whose
drain voltage falls, and from the write path.

Read SNM and read current do not change. The cost is in the control and in
the first access. PCH_B would have to include CE, and the bitlines must be
precharged from 0.34 V back to VDDA before the first wordline rises, or a
cell that holds 1 on a low bitline can flip. That precharge adds to the CE
setup time or needs a wake-up cycle. The stretch row is defined with the
bitlines precharged, so this figure is taken in another condition than the
row's.

Not kept. It saves 15% for a control change and a new timing requirement on
CE, and it does not measure the row's condition.

Raised cell source in standby
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cells of each slice get their own source rail (VSSC), while their NMOS
bodies stay on the substrate (VSS). An NMOS footer (4/0.13) ties VSSC to VSS
while the macro is enabled, and diode-connected NMOS devices (0.15/0.13)
clamp VSSC while the footer is off. In standby VSSC rises until the footer
and the clamp carry the cells' current, so each off pull-down sees a raised
source and each access device a negative gate-to-source voltage. The figures
come from a copy of the ``standby`` deck with the changed slices and the
footer off, run for 20 us so that VSSC charges up from 0 V. VSSC did not
move between 10 and 20 us. An operating point from ``.nodeset`` alone put
every cell at its metastable point (both nodes at 1.03 V), so the deck keeps
the ``.ic`` of the stored data.

.. list-table::
   :header-rows: 1

   * - clamp
     - pull-up
     - corner
     - VSSC
     - standby
   * - one diode
     - 0.15/0.25
     - ff_hot
     - 0.227 V
     - 0.677 uA
   * - one diode, 1 um footer
     - 0.15/0.25
     - ff_hot
     - 0.231 V
     - 0.674 uA
   * - one diode
     - 0.15/0.50
     - ff_hot
     - 0.208 V
     - 0.532 uA
   * - two diodes in series
     - 0.15/0.25
     - ff_hot
     - 0.451 V
     - 0.549 uA
   * - two diodes in series
     - 0.15/0.35
     - ff_hot
     - 0.418 V
     - 0.465 uA
   * - none
     - 0.15/0.25
     - ff_hot
     - 1.183 V
     - 0.326 uA, data lost
   * - one diode
     - 0.15/0.25
     - fs_hot
     - 0.191 V
     - 0.169 uA
   * - two diodes in series
     - 0.15/0.25
     - fs_hot
     - 0.330 V
     - 0.128 uA

Without a clamp VSSC rose to 1.18 V and left 0.14 V across the cells, so
the clamp is required. The footer's width hardly moves the figure because
the clamp sets VSSC. The off pull-ups (0.29 uA) and the slice periphery
(0.18 uA) do not fall with VSSC, which puts a floor of about 0.47 uA under
this scheme with 0.25 um pull-ups.

While the macro is enabled, the footer carries the read current of the four
cells of a slice on the open row. In an operating point of four cells
reading through the footer, each cell draws 9% less than on an ideal source
(26.5 against 29.0 uA at ss, -40 C, 1.08 V), and VSSC rises by 20 mV, or 48
mV at ff, 125 C, 1.32 V. ``read_path`` at ss_cold with the footer on in bit
0 gave a split of 591.9 mV and an access time of 3.1745 ns, against 650.0 mV
and 3.1741 ns in the CI run. A nominal cell at ff, 125 C, 1.08 V, read with
its source held 48 mV up, has a read SNM of 136.5 mV against 133.5 mV with
its source at VSS, so the shared source costs no read margin. With VSSC at
0.45 V the hold SNM of a nominal cell was at least 236 mV at the supplies
and temperatures of ff_hot, fs_hot, ss_cold and sf_cold.

Not kept. The scheme needs an enable from CE through one more level
shifter, a substrate pin on the bitcell, a footer and a clamp in every
slice, and a wake-up in which VSSC discharges before the first wordline
rises. The function, power-up and energy rows were not run with it, and
neither was the standby deck at tt or the cold corners. It is the only one
of the three attempts that reaches the stretch, at 0.465 uA with two clamp
diodes and 0.15/0.35 pull-ups, whose read SNM is 69.0 mV at ff_hot and
79.4 mV at fs_hot.

Clock minimums missed back-to-back reads
----------------------------------------

The clock minimums were first searched with one sequence: a read of word 46,
a write of the opposite data to word 63 and a read of word 63 at once. It
never ran two reads back to back. A read of opposite data on another row
and column right after a read needs more time to precharge than any access
in that sequence, because the bitlines and the sense nodes still lean to the
previous read. Below that time the failure can destroy data: the next
wordline opens on bitlines left near 0 V, and cells of the open row that
were never addressed flip.

``clock_timing`` now runs one sequence of five accesses: read word 46 (1),
read word 0 (0), write 1 to word 63, write 0 to word 20, read word 39 (1).
It holds every ordered pair of access kinds, and each access moves to
another row and another column with the opposite data of the one before.
The words beside each pair are preset so that the split left on the new
column by the old row works against the second access, and the cell of the
new row on the old column holds the data that the old column's bitlines
would flip. Every cell of the live slice is still
checked at the end of each trial. The minimums rose as below (``signoff sim
signoff/sokwl.toml clock_timing --corner NAME``, schematic, against the CI
run of commit 368c425 with the old sequence). The failing value is the
first one below the minimum that failed.

.. list-table::
   :header-rows: 1

   * - corner
     - min CLK high, old and new (fails at)
     - min CLK low, old and new (fails at)
     - min cycle, old and new (fails at)
   * - tt
     - 0.30, 0.30 (0.28)
     - 2.57, 3.19 (3.02)
     - 5.42, 6.44 (6.17)
   * - ss_cold
     - 1.10, 1.10 (1.03)
     - 5.48, 5.78 (5.48)
     - 10.83, 11.31 (10.83)

At both corners the first failure of the low time and of the cycle is the
read of word 0 right after the read of word 46, which returns the old data.
A short high time loses both writes, and the written words keep their old
data. At tt with a 2.18 ns low phase and an 8 ns high phase, the read of word
0 failed and words 0, 1, 2 and 23 lost their data at the end of the trial.
Words 1, 2 and 23 were never addressed. Every row still holds its limit at
these two corners (6.4, 6.4 and 12.8 ns), and the other three corners were
not run with the new sequence.

Clock trial stopped with "timestep too small"
---------------------------------------------

With the new sequence and a maximum step of 0.1 ns, the 8 ns cycle trial of
``clock_timing`` at tt stopped at 26.418 ns with "timestep too small" at
``xsokwl.xcontrol.clki_b``. In the step before, the latches of A0, A1, A3
and A5 reopened for the write of word 20 and flipped together. signoff
gives a row no value when any transient of its run stops, even if the deck
runs the trial again. The same trial alone, run by ngspice on the deck that
signoff wrote, stopped at the same time with ``itl4=50``, and ran through
with a maximum step of 0.09 or 0.05 ns, with ``reltol=1e-4``, with
``trtol=1`` or with the Sparse solver. Halving the step cost the trial 14%
more CPU (41 against 36 s), against 100% for ``reltol=1e-4`` and 73% for
``trtol=1``. ``clock_timing`` then ran with a maximum step of 0.05 ns and
``input_timing`` kept 0.1 ns. With the new sequence and step, the bench took
834 CPU-s at tt and 979 at ss_cold on the reduced read path, one run at a
time beside other simulations. In the CI run of commit 368c425, with every
core busy, the old sequence took 444 and 618 s of wall time. The step is now
0.08 ns (next section).

Clock bench close to its time limit on the whole macro
------------------------------------------------------

Once the array was drawn, ``clock_timing`` simulated the whole macro with
the extracted array, five accesses a trial and 22 trials. At ff_hot, fs_hot
and sf_cold, with six other runs on the machine, it finished about one trial
every two to four minutes, which put a corner past the bench's 45 minutes.
Each trial spends most of its timepoints at the maximum step: the 8 ns
bench-clock trial at tt took 1,871 timepoints over 84 ns, 5,888 Newton
iterations and 139 s of analysis alone (ngspice on the deck that signoff
wrote).

The search now bisects each time in five steps instead of six and no longer
runs its shortest value as a trial of its own, so a search counts only if
one of its steps failed. The low and cycle searches start at 1 and 2 ns
instead of 0.25 and 1 ns, below every failing value seen (1.41 ns low at
ff_hot), so each still resolves to 7%. The maximum step is 0.08 ns. These 16
trials gave at tt the same minimums with 0.08 and 0.05 ns (0.30, 3.02 and
6.17 ns), in 1,698 and 1,906 CPU-s, and ran through at ss_cold with 0.08 ns
(1.18, 5.78 and 12.34 ns, 1,598 CPU-s), each with two other runs beside it
(``signoff sim signoff/sokwl.toml clock_timing``, extracted array and
column). The bench is allowed 60 minutes.

Magic carried pSD into the bitcell's NMOS strip
-----------------------------------------------

The first lone bitcell between two tie rows failed the kit's deck on pSD.d and
pSD.j at the pull-down gates. Magic writes pSD by growing each P+ area and
then closing gaps under 0.37 um. The substrate tie of the tie row ended
0.345 um of pSD gap from the pull-up's pSD, so Magic filled the gap, and the
fill ran down the side of the NMOS strip to 0.05 um from it. The substrate
tie now ends 0.39 um of pSD gap from the pull-ups, and the cell and the array
pass (``signoff run signoff/bitcell.toml``, ``signoff run
signoff/bit_array.toml``).

The lone bitcell failed the latch-up rules and had no substrate port
--------------------------------------------------------------------

The bare tile failed LU.a and LU.b in the kit's deck, since a cell ties
neither its well nor the substrate, and LVS reported the VSS port without a
label, since VSS is only the substrate under the NMOS. Drawing a tie into
every cell would have grown it, and a label on the substrate would not have
been a port on metal. The lone cell's GDS is now the tile between two tie
rows of the array's own design, so it is checked and extracted with its
substrate and well tied as in the array (Layout, Bitcell and array layout).

Probes built in a loop missed the extracted array
-------------------------------------------------

The array's standby deck first read every storage node in a ``.control``
loop as ``v(xarray.xr{$row}c{$column}.q)``, and ngspice found none of the
256 vectors on the extracted array. signoff renames hierarchical paths that
it can read in the deck to the extracted netlist's flat names (xr0c0/q
becomes xr0c0_q), but a name that the loop builds is not in the deck's text.
The deck generator now writes every path to an array cell in the flat form,
through one helper (``cell_node`` in ``benches/make_decks.py``), so ``.ic``
lines and loops reach the same nodes. Such decks need the array's extraction:
with ``--schematic`` they reach no cell.

The bitline buffers' own leakage was counted as the array's
-----------------------------------------------------------

With the bitlines held by kit buffers on a source of their own, the array's
standby figure at ff_hot rose from 1.279 to 2.097 uA, because the source also
fed the 32 buffers' internal leakage. Each bitline now reaches its buffer
through a 0 V source, and the bench adds only those currents to the cells'
VDDA current (1.276 uA).

Idle wordlines on the drawn array add up past the select check
--------------------------------------------------------------

With the extracted array in the macro, ``walking`` at tt read all 16 bits
but counted one wrong select. The check adds
the 15 wordlines that are not addressed and flags their sum above 10% of
VDDA. When the precharge restores the 16 bitlines that the open row pulled
low, every idle wordline rises by 8.0 mV through the bitlines' coupling to
it, 0.09 fF for each bitline in each cell, which the schematic array did not
have. The 15 rises add up to 97 to 120.4 mV in the eight accesses, against
120 mV at VDDA 1.2 V (``signoff sim`` of a copy of the walking deck that
measured each wordline). The same deck gave 6 wrong selects at ff_hot (up to
153.7 mV against 132 mV) and none at ss_cold (up to 97.8 mV against
108 mV). About half
of the coupling is the Metal2 landing of the bitline's via stack, 0.23 um
from the wordline. A narrower wordline and a squarer landing lowered the
coupling by only 6% in the extracted cell, and were not kept.

The wordline inverter's NMOS in each row driver was then widened from 1.5 to
3.0 um, so an idle row is held harder while the bitlines refill. With the
extracted array and the redrawn extracted column, ``walking`` gave 0 wrong
selects, the sum of the idle wordlines reaching at most 53.5 mV at tt
(against 120 mV) and 73.1 mV at ff_hot (against 132 mV) (``signoff sim
signoff/sokwl.toml walking``, 186 and 191 CPU-s). The check still adds the
15 idle wordlines, as before.

A column's deselect overlapped the next select at ss_cold
---------------------------------------------------------

In the CI run of commit 1e9b4f7, ``checkerboard`` at ss_cold read all 256
bits but counted 64 wrong selects, one in every read. At the clock edge of
each read the column select of the read before was still on: the sum of the
other columns' selects, measured from the edge, reached 1.10 V against the
check's 108 mV. The other four corners counted none. The read column select
CSR_B was taken from the shifter's OUTB through two inverters, so that the
load sat on the side that HOLD keeps high at power-up. A select then began
when OUTB fell through the shifter's NMOS, but ended only when OUTB rose
through the shifter's weak PMOS, which at ss_cold with VDDP 0.8 V took
longer than the time between the column address settling and the next edge.
The sense chain's read shifter had its gate on the same slow side.

CSR_B is now taken from OUT through one inv_x4, so a column deselects as soon
as OUT falls through the NMOS, before the next column's OUT rises: the
selects break before they make. An equal inv_x4 on OUTB, its output left
open, keeps the two halves' loads matched, so HOLD still sets the shifter
at power-up. The sense chain's gate again takes RDA, with a buffer on RDAB as
its matched load. ``walking`` at ss_cold then read 16 of 16 bits with no
wrong select, the other columns' selects reaching at most 46.6 mV (``signoff
sim signoff/sokwl.toml walking --corner ss_cold``, extracted array and
column, 131 CPU-s), and ``checkerboard`` at ss_cold read 256 of 256 bits with
no wrong select, the other columns' selects reaching at most 46.2 mV (1,971
CPU-s). ``power_up_shifters`` kept every output
inactive in 200 of 200 samples at fs_hot and at ff_hot (321 and 284 CPU-s),
and ``shifters`` flipped every shifter in 200 of 200 samples at ss_cold
(244 CPU-s).

Power-up stopped at the cold corners with the drawn array
---------------------------------------------------------

In the same CI run, ``power_up`` stopped with "timestep too small" at
ss_cold (1.392 us) and sf_cold (1.079 us), and the two power-up rows had no
value there. The node that ngspice named, the hold detector's SENSE, was
not the cause. Saving every node up to the stop showed the cells of the
extracted array resolving from their 10 mV start while VDDA passed about
0.7 V: in the last accepted step, 1 ns long, the maximum the deck allowed,
two cells went from 0.23 V to 14 mV and from 0.52 to 0.71 V, and no step
after it converged. With the schematic array the same deck had run to its
end at every corner.

The deck's maximum step is now 0.5 ns. On the decks that signoff wrote, run
by ngspice alone, ss_cold then ran through with a peak of 38.0 uA and a
highest wordline of 138.3 mV, and sf_cold with 49.3 uA and 167.3 mV (limits
100 uA and 200 mV), in 486 and 459 CPU-s, about twice the 1 ns step's cost.
The other three corners were first run with 0.5 ns in CI.

CI past its wall-time budget
----------------------------

The CI run of commit 1e9b4f7 took 5,080 s of wall time, over the 75 minutes
that the project allows itself; the macro's ``spec`` check alone took
4,496 s for 29,412 CPU-s of runs. signoff starts the runs in the order of
the rows that need them, the specification's rows first and then the
project's in the order of the configuration, and the clock minimums were the
last project rows. Their bench, ``clock_timing``, ran 16 trials a corner in
one transient series, 1,631 to 2,036 CPU-s each, so the last of its five
runs ended long after the other cores had emptied.

The three searches are now three benches, ``clock_high``, ``clock_low`` and
``clock_cycle``, of five trials each, none of which runs the bench clock as a
trial of its own, and their rows come first among the project's, followed by
the power-up and supply-loss rows. The three drawn blocks' configurations now
run beside the macro's on two more jobs instead of before it. The minimum
cycle at ff_hot took 513 CPU-s alone (4.36 ns, failing at 4.09 ns, ``signoff
sim signoff/sokwl.toml clock_cycle --corner ff_hot``). The CI run of commit
e37f0a3, with the clock rows still last and with other simulations beside it
on the machine, took 6,759 s; it is not a measure of the budget. The CI run
of commit a9d7cca, with the clock rows first, the drawn blocks beside the
macro and, for its last half hour, one or two other simulations beside it, took 4,609 s (77 minutes), of which the macro's
spec check took 4,184 s. That is 2 minutes over the budget of 75 minutes: the runs that the specification's rows start first, the five checkerboards and 32 read paths, leave the project's long runs to the second half, and the CPU has grown with the 0.5 ns step of the power-up deck. Shorter function cycles, which the next step brings, are the way to the budget.

Sense amplifiers' firing stopped two runs
-----------------------------------------

In the CI run of commit e37f0a3, ``checkerboard`` at sf_cold stopped with
"timestep too small" at 1.6538 us, the 104th access, and the second trial of
``clock_cycle`` at fs_hot at 42.96 ns, its fifth access; both are reads.
Saving every node from 1,645 ns showed the last accepted step, 91 ps long,
taking SAE from 0.12 to 0.63 V, with the four sense amplifiers' latches about
to regenerate. Their latch nodes SN and SNB and the tail carried only the
devices' own capacitance, with no wire estimate, unlike every other net of the
periphery. The same trial with the sparse solver in place of KLU stopped at
the same time, so the stop is not the solver's.

The sense amplifier now carries an estimate of 4 um of wire on SN and on SNB
and 2 um on the tail, 0.6 and 0.3 fF. The fs_hot trial then ran through
(minimum cycle 7.83 ns, failing at 7.34 ns), as it did with the sense chain's
gate moved back to RDG, which was not kept. ``checkerboard`` at sf_cold ran
through with both, reading 256 of 256 bits with no wrong select (access
2.288 ns with the wire estimate, 1,982 CPU-s), and so did it with the old
sense amplifier and a 0.2 ns maximum step, also not kept. With the wire
estimate, ``clock_cycle`` and ``clock_low`` at ss_cold gave the same minimums
as before it, 12.34 and 6.17 ns (``signoff sim`` on a copy of the project,
each beside five other runs).

The wire estimate did not end the stops. In the CI run of commit a9d7cca,
``checkerboard`` at tt stopped the same way at 1.7169 us, 1.0 ns into the
108th access, a read, while the other four corners ran through, and
``power_up`` at ss_cold stopped at 1.3932 us, where the cells resolve, as it
had at 1 ns before the step was halved. A stop of this kind comes from one
step that the solver accepts and cannot leave, so it moves with any change to
the circuit or the step. ``.options trtol=1`` in the power-up deck, tried on
a copy, stopped at the same 1.3932 us (134 CPU-s), so the truncation-error
tolerance does not set it; it was not kept.

With the detector that replaced the MIM capacitor (Hold capacitor was not a
MOS device), ``checkerboard`` ran to its end at every corner, at tt with 256
of 256 bits, no wrong select and 1.491 and 1.566 pJ per read and write, and
``power_up`` at ss_cold stopped at 1.3937 us (CI run of commit bd12abf). An
earlier form of that detector had stopped the checkerboard at tt at
2.0369 us and let the power-up run through. Neither cause was found, and a
stop of this kind may come back with any change to the circuit. The
power-up rows stand in ``signoff/pending`` until the stop is cured.

Power-up current past its limit at ff_hot
-----------------------------------------

With the power-up deck's step at 0.5 ns (Power-up stopped at the cold corners
with the drawn array), ``power_up_current`` at ff_hot rose from 85.4 to
131.0 uA, against 100 uA, in the CI run of commit e37f0a3. The other corners
gave 38.0 to 71.1 uA. The peak lies where HOLD releases as VDDP rises through
about 0.36 V: over the 60 ns in which HOLD falls from 1.31 to 0.33 V, the VDDA
current climbs from 63 to 152 uA and then drops to 22 uA within 3 ns, when
the detector's feedback snaps (ngspice on the deck that signoff wrote, with
HOLD, SENSE and the rails saved). The capacitor from HOLD to VDDA accounts
for about 20 uA of that. The rest flows while HOLD is between the rails and
has not been split by device. The likely paths are the shifters whose inputs
ask for their active side, such as the selected column's, against holds
that are still partly on, and the detector's own inverters, whose inputs
move with VDDP's ramp.

Three attempts changed only the detector's pull-down MN2, which sets how fast
HOLD falls, each run with ``signoff sim signoff/sokwl.toml power_up --corner
ff_hot`` on a copy of the project beside other runs:

.. list-table::
   :header-rows: 1

   * - attempt
     - MN2 (W/L, um)
     - peak, 10 ns average (uA)
     - CPU s
   * - as built
     - 0.15/1
     - 131.0
     - CI run
   * - 1
     - 0.15/3
     - 159.4
     - 487
   * - 2
     - 0.15/0.3
     - 103.2
     - 440
   * - 3
     - 0.3/0.13
     - 155.6
     - 484

A slower fall lets the shifters fight the half-open holds for longer, and a
faster one draws the capacitor's charge from VDDA in a few nanoseconds, so
no MN2 alone meets 100 uA. None was kept. The detector that later replaced
the capacitor (Hold capacitor was not a MOS device) showed that the current
grows with VDDP while the holds are still on, and, releasing earlier, lowers
the peak to 114.7 uA (CI run of commit bd12abf). The row stays in
``signoff/pending`` with that figure. An earlier release, or one group of
holds at a time, is the way on; neither was tried.

Hold capacitor was not a MOS device
-----------------------------------

The hold detector kept HOLD near VDDA early in a VDDA ramp with CH, a
26 x 26 um MIM capacitor of 1.0 pF from HOLD to VDDA. It was the one device
of the macro that was not an sg13_lv MOS transistor, while the README and the
datasheet said that every device was, and no check listed the devices. The
project row ``foreign_devices`` (``scripts/device_kinds.py``) now counts every
element of the schematic netlists that is neither an sg13_lv MOS transistor
nor a wire estimate. It read 1, the capacitor, before the fix.

To find what HOLD must do, the ``power_up`` deck that signoff wrote for
sf_cold was run to 2.6 us with HOLD driven by an ideal source in place of the
detector, with each corner's model lines and temperature but sf_cold's
supplies (VDDP 0.8 V, VDDA 1.08 V) and wire scale (ngspice, about 220 CPU-s a
run). The highest wordline, against the project's 200 mV:

.. list-table::
   :header-rows: 1

   * - HOLD during the ramp
     - tt models, 27 C (mV)
     - ss_cold (mV)
     - sf_cold (mV)
   * - MIM capacitor, as built then
     - 86.9
     - 138.3, up to a stop at 1.395 us
     - 166.5
   * - equal to VDDA throughout
     - 78.2
     - 130.7
     - 135.6
   * - equal to VDDA once VDDA passes 0.3 V, 0 V before
     - 146.3
     - 131.3
     - 138.1
   * - the same from 0.35 V
     - 203.3
     - 
     - 155.1
   * - the same from 0.4 V
     - 
     - 152.6, up to a stop
     - 209.5
   * - the same from 0.45 V
     - 
     - 174.1
     - 
   * - the same from 0.5 V
     - 
     - 197.6
     - 
   * - 0.75 of VDDA throughout
     - 
     - 251.1
     - 389.0

HOLD must therefore be within a few percent of VDDA from about 0.3 V of
VDDA on, and below that it hardly matters. A MOS capacitor alone cannot do
that. Near zero bias a PMOS gate gives about 2.3 fF/um2 at the cold corners,
so holding HOLD at 0.94 of VDDA would take about 450 um2 of gate, which
becomes more than 5 pF once VDDP is up, all of it discharged from VDDA when
HOLD releases. A PMOS of a few um conducts the tens of nanoamperes that
HOLD's load takes on a 2 us ramp from about 0.3 V (sf_cold) and 0.4 V
(ss_cold) of VDDA, provided its gate is at 0 V. The detector's own input is
not valid there, because its PMOS conducts only from 0.4 to 0.6 V, so HOLD
now comes from a latch whose start is set by MOS capacitors and whose reset
needs VDDP (README, Shifter hold). A channel of 0.5 um conducts seven times
more than one of 0.13 um at 0.4 V of VDDA at ss_cold and leaks a tenth as
much at ff_hot, so the latch's output PMOS is long. The latch's NMOS stay
short and narrow, because in this kit a longer NMOS leaks more at ff_hot.

The attempts, on the whole macro:

.. list-table::
   :header-rows: 1

   * - attempt
     - highest wordline (mV)
     - other figures
   * - 1: latch with 1 and 2 um2 capacitors, 4/0.13 um output PMOS; the deck
       above, to 2.6 us
     - tt models 240, ss_cold 250, sf_cold 305
     - the latch nodes followed their own capacitances at the cold corners
   * - 2: 25 um2 capacitors on both latch nodes, 8/0.13 um output PMOS; the
       same deck
     - tt models 152, sf_cold 189
     - the output PMOS leaks 15 nA per um at ff_hot, 120 nA in all against
       ``hold_current``'s 50 nA
   * - 3: 6/0.5 um output PMOS, 64 um2 on HELD_B to VSS, latch NMOS of 2 and
       1 um; the same deck
     - tt models 163, ss_cold 173, sf_cold 180
     - the detector drew 67.2 nA at ff_hot, 0.8/1.32 V
   * - 4: latch NMOS of 0.3 and 0.5 um, 100 um2 on HELD_B to VSS, 25 um2 on
       HELD, MPS 0.15/24 um; ``signoff sim`` of every bench that the
       detector serves
     - tt 159.7, ss_cold 168.8, ff_hot 114.1, sf_cold 170.3, fs_hot 88.0
     - ``power_up_current`` 180.7 uA at ff_hot, 38% above the 131.0 uA of
       the capacitor, and ``supply_loss_wordline`` 53.5 ns at ss_cold
       against 50 ns; left out
   * - 5: a 1/0.5 um PMOS from SENSE_B to HOLD, 3/0.13 um reset, 4 um2 on
       HELD, the 100 um2 capacitor's well on VDDP; ``signoff sim``, then
       the CI run of commit 22da76b
     - tt 159.5, ff_hot 113.5, sf_cold 170.2, fs_hot 86.7; ss_cold stopped
     - ``power_up_current`` 117.9 uA at ff_hot, ``supply_loss_wordline``
       44.1 ns, ``hold_current`` 45.9 nA, the tt checkerboard to its end;
       but the planted fault ``shifter_pulldowns_narrow`` was not caught;
       left out
   * - 6, as built: attempt 5 without the capacitor on HELD; the CI run of
       commit bd12abf, whose circuits are those of ff9d781
     - tt 159.8, ff_hot 114.3, sf_cold 170.1, fs_hot 87.8; ss_cold stopped
     - ``power_up_current`` 114.7 uA at ff_hot, ``supply_loss_wordline``
       44.1 ns, ``hold_current`` 45.9 nA, the planted faults caught

Attempt 4 released HOLD only with VDDP at 0.43 V at ff_hot, because its
25 um2 capacitor on HELD had to swing into accumulation through a reset that
VDDP, still low, barely turned on. A variant that already had the PMOS from
SENSE_B and the capacitor's well on VDDP (below) still peaked at 180.6 uA:
its VDDA current rose from 3 uA at VDDP 0.2 V to 183 uA at 0.41 V with HOLD
fully up, and fell to 2.5 uA once HOLD had dropped (ngspice on the ff_hot
deck with HOLD and the latch saved). Attempt 4's assertion waited for
HELD_B to discharge the 100 um2 capacitor, which was in accumulation while
VDDP was up. The PMOS from SENSE_B raises HOLD as soon as SENSE trips, the
capacitor on HELD_B now has its well on VDDP, so it stays near depletion
while VDDP is up, and in attempt 5 the smaller
capacitor on HELD with the wider reset let HOLD fall 36 ns after SENSE, with
VDDP 24 mV higher, at ff_hot. There the VDDA current then peaked as HOLD
fell, at VDDP 0.38 V, and settled at 2.6 uA within 20 ns of it (ngspice on
the ff_hot deck with HOLD and the latch saved, about 400 CPU-s).

In the CI run of attempt 5, the planted fault's ``shifters`` run at ss_cold
found no operating point for sample 190 of 200: after gmin and source
stepping every node of the detector was NaN, so ``shifters_flip`` gave an
error where the fault must make it fail. The same deck solved with either
MOS capacitor taken out. Without the one on HELD, which had changed none of
the power-up wordlines, all 200 faulted samples solve and fail to flip and
all 200 unfaulted ones flip (ngspice on the decks that signoff wrote, about
800 CPU-s), and attempt 6 keeps the one on HELD_B alone.

The runs of attempts 4 to 6 took 1,922 to 2,319 CPU-s for ``power_up`` at
five corners and 516 to 706 for ``supply_loss``; the variants between them,
on decks that signoff wrote, took about 500 CPU-s a corner.
