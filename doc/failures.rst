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
``make test`` now passes ``-j`` with two cores fewer than the machine has,
where it has more than four. This has not been through a whole run yet.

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
ff_hot and fs_hot, with five runs side by side on this machine. The runs
therefore keep ``method=gear`` with the default tolerances, and the fault is
still open: the checkerboard at ss_cold, ff_hot and fs_hot and the power-up
run at sf_cold give no figure, and stand in the pending list. Note that with
``reltol=1e-4`` the power-up run reads 107 uA at ff_hot and 274 uA at fs_hot
where the default tolerance reads 26 uA and 14 uA (``signoff sim`` of
power_up at each corner, once with a copy of ``signoff/sokwl.toml`` whose
only change was that option, once with the project's own). The fs_hot peak is one
timepoint during the VDDP ramp (VDDP 0.38 V), followed by a reverse current
at the next, and its source is not found yet.
