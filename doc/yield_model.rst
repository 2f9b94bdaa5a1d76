Yield model
===========

The yield model predicts the bitline split at sense enable from the cell
current and the bitline capacitance, checks that prediction against the
transistors, and turns it into a read-failure probability over the legal
supply range. It lives in ``model/`` (numpy and scipy) and runs as the
``yield_model`` bench of ``signoff/sokwl.toml``, once at each corner, with
its own ngspice runs on the header and cells that signoff gives it. The
driver column in those runs is its extraction, like in every macro bench.

Equations
---------

The bitline that the read cell pulls down follows

.. math::

   C_{BL}(V)\,\frac{dV_{BL}}{dt} = -I_{cell}\bigl(V_{WL}(t - \Delta t), V_{BL}\bigr)

from the time the precharge enable PCH_B rises through VDDA/2, with
:math:`V_{BL} = V_{DDA}`, up to the time sense enable rises through VDDA/2.
The other bitline of the pair follows the same equation with the leakage of
the 15 unselected cells that hold the opposite data. The split is the
difference of the two at sense enable. :math:`\Delta t` is a shift of the
wordline, zero for the nominal split. Its derivative,
:math:`S' = -\partial S/\partial \Delta t`, is the bitline slew that a late
wordline costs, taken over 20 ps either way.

A read fails when the split is smaller than the sense amplifier's offset. With
the cell current spread :math:`\sigma_I/I`, the offset mean :math:`\mu_{os}`
and spread :math:`\sigma_{os}`, and the wordline driver's delay spread
:math:`\sigma_t`, the margin in standard deviations is

.. math::

   z = \frac{S - |\mu_{os}|}{\sqrt{(S\,\sigma_I/I)^2 + (S'\,\sigma_t)^2 + \sigma_{os}^2}}

and the probability that one read of one bit fails is the Gaussian tail
:math:`\Phi(-z)`. The worse data polarity is taken, so the offset's mean
counts against the split whatever its sign.

Runs at each corner
-------------------

Every run is ngspice on the corner's header and cells, in the bench's own
folder, with one thread. Nothing is read from another bench.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Gives
   * - one read (``model/decks/access.sp``), at the corner's own supplies and
       at the four corners of the legal range
     - the macro with bit slice 0 live and the other slices as loads, as in
       ``read_path``, reading word 0 (a 0 on BL0) from rest with one clock
       edge, the other 15 rows of the column holding 1
     - the wordline, PCH_B and the bitlines over time, the time of sense
       enable, the transistors' split at that time, and the delay from P1_0
       to the wordline at VDDA/2
   * - one column (``model/decks/column.sp``), at each VDDA of those pairs
     - 16 cells, precharge, the read mux with the three other muxes off on
       RBL, the amplifier and the write driver, with both bitlines and the
       wordline forced
     - :math:`I_{cell}(V_{WL}, V_{BL})` and the BLB leakage on a 20 mV grid
       (DC sweeps), and :math:`C_{BL}(V)` from a ramp of BL
   * - 30 cells (``model/decks/cell.sp``)
     - 30 bitcells, each with its own mismatch, reading with wordline and
       bitlines at VDDA
     - :math:`\sigma_I/I`
   * - 30 offset runs, seeds 1 to 30
     - the ``sense_offset`` deck, one mismatch sample a run
     - :math:`\mu_{os}` and :math:`\sigma_{os}`, the worse of the two
       common modes with its sign, as the ``sa_offset`` row takes it
   * - 30 wordline driver runs, seeds 1 to 30 (``model/decks/shifter.sp``)
     - the extracted driver column firing row 0 into 16 cells
     - the relative spread of the P1_0 to wordline delay

The spreads are taken at the corner's own supplies. Since signoff runs the
bench once a corner with mismatch off, the model switches the MOS libraries
of its header to their mismatch sections and sets the seed itself for
these runs. The relative spread of the cell current and of the wordline
delay, and the offset's mean and spread, are held over the supply range, and
the delay spread at each supply pair is that relative spread times the
read's own delay there.

The capacitance ramp falls at the rate at which the column's own read
current would discharge 20 fF, because at a read's rate the mux, the RBL
wire and the amplifier inputs follow the bitline only through the mux
device and add less than their full capacitance (Design failures, Yield
model's bitline capacitance taken on a slow ramp).

Over the legal range the margin z of the simulated supply pairs is fitted by
:math:`a + b\,V_{DDP} + c\,V_{DDA} + d\,V_{DDP}V_{DDA}` (least squares, exact
through four pairs) and evaluated on a 20 mV grid of legal pairs, VDDP never
above VDDA. The bench writes that grid to ``model/failure.csv`` in its run
folder, and ``scripts/datasheet_plots.py`` draws it.

Results
-------

The figures below are those of the ``yield_model`` bench in the CI run of
``.ci/run`` on commit 368c425 (fresh clone, schematic cells with the
extracted driver column). The split error is the ``model_agreement`` row,
whose limit is 15% either way at every corner.

.. list-table:: Split at sense enable, corner's own supplies
   :header-rows: 1

   * - Corner
     - VDDP/VDDA (V)
     - Transistors (mV)
     - Model (mV)
     - Error (%)
   * - tt
     - 1.0/1.2
     - 725.54
     - 716.97
     - -1.18
   * - ss_cold
     - 0.8/1.08
     - 648.03
     - 649.34
     - 0.20
   * - ff_hot
     - 1.32/1.32
     - 722.01
     - 740.41
     - 2.55
   * - sf_cold
     - 0.8/1.08
     - 579.21
     - 575.82
     - -0.59
   * - fs_hot
     - 1.08/1.08
     - 695.79
     - 700.07
     - 0.61

Over all 21 supply pairs that the five corners simulate, the error lies
between -2.8% (sf_cold at 0.8/1.32 V, 651.2 against 670.1 mV) and +2.5%
(ff_hot at its own supplies).

.. list-table:: Random terms and margin
   :header-rows: 1

   * - Corner
     - Read current (uA)
     - sigma_I/I (%)
     - Offset mean, sigma (mV)
     - Delay sigma (%)
     - Slew S' (mV/ns)
     - z, own supplies
     - z, worst legal pair
     - log10 failure, worst
   * - tt
     - 53.8
     - 3.63
     - 0.20, 8.12
     - 1.77
     - 2,908
     - 25.8
     - 24.2
     - -129.1
   * - ss_cold
     - 29.0
     - 5.31
     - 0.47, 7.61
     - 2.11
     - 1,710
     - 17.4
     - 16.1
     - -57.6
   * - ff_hot
     - 74.1
     - 2.74
     - 0.10, 8.21
     - 1.91
     - 3,469
     - 33.4
     - 31.3
     - -214.6
   * - sf_cold
     - 33.3
     - 4.99
     - 0.37, 7.74
     - 1.96
     - 1,869
     - 18.6
     - 17.6
     - -68.9
   * - fs_hot
     - 40.1
     - 3.73
     - 0.30, 7.94
     - 2.52
     - 2,038
     - 25.2
     - 23.7
     - -123.6

At every corner the worst legal pair is VDDP 0.8 V with VDDA 1.32 V, where
the wordline driver's delay, and with it its spread, is longest. The
smallest margin is 16.1 sigma at ss_cold. The cell current's spread is the
largest of the three terms at every corner, because it scales with the
split, and the split at sense enable is large: the bitline falls about 580
to 740 mV before the amplifier fires. With a split this far above the
offset, sense enable could come earlier and still leave a wide margin.

.. figure:: read_failure.png
   :alt: log10 of the read-failure probability against VDDP at VDDA 1.08 V and 1.32 V

   log10 of the probability that one read of one bit fails, from the yield
   model in the same CI run (``scripts/datasheet_plots.py``).

Planted fault
-------------

The circuit fault ``cell_pulldowns_weak`` enters the cell pull-downs at the
pull-ups' size (0.15/0.25 um in place of 0.3/0.13 um). In CI it turns the
``read_snm`` row from met to missed. The yield model was run once on a
patched copy at ff_hot (``signoff sim signoff/sokwl.toml yield_model
--corner ff_hot``, 255 s user), to see that the fault moves its figures:

.. list-table::
   :header-rows: 1

   * - Figure, ff_hot
     - Design (CI)
     - With the fault
   * - Read current (uA)
     - 74.1
     - 19.2
   * - sigma_I/I (%)
     - 2.74
     - 78.5
   * - Split, transistors and model (mV)
     - 722.0, 740.4
     - 428.6, 415.9
   * - z, worst legal pair
     - 31.3
     - 1.27
   * - log10 failure, worst
     - -214.6
     - -0.99

With the weak pull-downs two of the 30 mismatched cells flip when they are
read and then draw no read current, and the others spread from 5 to 42 uA.
That is the 78.5% spread, and with it the model predicts that about one
read in ten fails. The split error stays at -3.0%, so the
agreement row does not catch this fault, and is not meant to.

Limits of the model
-------------------

The tails are Gaussian, and each spread rests on 30 samples, so its sigma
is known to about 13% (one standard error). A margin of z sigma read with a
sigma 13% too small is a margin of about 0.88 z.

The random terms are the cell current, the sense offset and the wordline
driver's delay. The mismatch of the sense-enable chain, of the precharge and
of the read mux is not among them. The model ends at sense enable, so the
amplifier's regeneration time is not in it either.

One read is simulated at each supply pair, of row 0 and column 0 of bit 0,
from rest, with the other rows of its column holding the opposite data. The
``bitline_split`` row reads column 3 of the same slice after writes, so its
figures differ from the transistor split that the model is held to.
