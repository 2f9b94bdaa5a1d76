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
