Range crossings
===============

The five corners of the specification pair each process corner with its own
supplies and temperature. The crossings below take each block's shortest
bench to the combinations between them, where a slow device meets a fast
one or a supply meets the other end of its range. ``make crossings`` runs
them once, outside CI, through ``benches/crossings.toml``, which adds three
corners to the macro's configuration. Every row is judged with its own
limit and sample count. The two shifter benches run at VDDA 1.08 V there,
the lowest legal value, in place of the 1.32 V of their rows.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 12 44

   * - Crossing
     - Process
     - Temp (C)
     - VDDP/VDDA (V)
     - Passives
   * - ss_cold
     - ss
     - -40
     - 0.8/1.08
     - worst case, cwire 1.1 (the corner of the specification)
   * - ff_hot_low
     - ff
     - 125
     - 0.8/1.08
     - best case, cwire 0.9
   * - ss_passives_light
     - ss
     - -40
     - 0.8/1.08
     - best case, cwire 0.9
   * - ff_passives_heavy
     - ff
     - 125
     - 1.32/1.32
     - worst case, cwire 1.1

Results
-------

Every figure comes from ``make crossings`` (logs in ``build/crossings/``).
The wordline shifter is the extracted driver column, and every other block
is the schematic. read_snm and both shifter rows are mean minus or plus
3 sigma, or every one of 200 samples. read_path runs bit slice 0 at the
crossing's own supplies, nominal devices.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row (limit)
     - ss_cold
     - ff_hot_low
     - ss_passives_light
     - ff_passives_heavy
   * - read_snm (at least 50 mV)
     - 200.2 mV
     - 84.6 mV
     - 200.2 mV
     - 84.6 mV
   * - sa_offset (within 45 mV)
     - 30.4 mV
     - 29.0 mV
     - 30.4 mV
     - 29.8 mV
   * - ls_flip (200 of 200)
     - 200
     - 200
     - 200
     - 200
   * - ls_wl_rise (at most 1.2 ns)
     - 0.520 ns
     - 0.227 ns
     - 0.509 ns
     - 0.132 ns
   * - shifters_flip (200 of 200)
     - 200
     - 200
     - 200
     - 200
   * - slowest control shifter flip, worst sample
     - 1.353 ns
     - 1.331 ns
     - 1.347 ns
     - 1.306 ns
   * - read_path access, bit slice 0
     - 3.174 ns
     - 1.352 ns
     - 3.115 ns
     - 0.708 ns
   * - read_path split
     - 650 mV
     - 585 mV
     - 683 mV
     - 679 mV

The bitcell bench has no passives and runs at VDDA 1.08 V at every corner,
so its figure repeats between the two slow and between the two fast
crossings. The fast crossing at the lowest supplies is the worst for read
stability, as at ff_hot, and the slow one for the shifters and the read
access. No block stopped working or missed a row.

One run failed before it was mended. At ss_passives_light one of the 200
offset samples printed no figure, because the bisection reached a split
that left the sense amplifier balanced at the end of sense enable. The
bench now takes such a split as the offset (Design failures, Offset search
stopped on a balanced latch), and the figure above comes from the rerun
with the mended bench. The other three offset figures were measured before
the change, and none of their samples met a balanced point, so the mended
bench gives the same figures there.
