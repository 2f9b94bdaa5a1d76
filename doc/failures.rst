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
--corner tt``).
