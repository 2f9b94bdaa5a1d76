Design review
=============

The plan of sokwl was reviewed before design work by working concrete cases
through it (headroom and timing at the worst corner, logic sequences, the CPU
time of the longest run). A second reading of the plan and the specification
added three cases on verification (S1 to S3), and a review of the first cut,
netlist by netlist with its benches rerun at the corners that hurt them,
added R10 to R16. A review of the built specification added R17 to R27, and
a review of the plan beyond it P1 to P5, of which P3 is met here (see
R20) and the others belong to later steps. The table keeps each fault that was
shown, what was done about it and the run that covers it. Every run named
here is part of ``signoff run signoff/sokwl.toml`` unless it says otherwise.
R18 and R21 to R25 belong to the self-timed read and the redrawn driver
column, the next step, and are listed with that step named as their cover.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Wordline rise at ss, VDDP 0.8 V, VDDA 1.32 V, -40 C, timed from the
       post-decode NAND2, came to about 1.8 ns at mean plus 3 sigma against
       1.2 ns.
     - serious
     - The select edge enters the shifter through two series NMOS on P0 and
       P1, and the NAND2 drives only the reset side. The row is timed from the
       shifter's VDDP input. The shifter is sized at sf_cold with 0.8/1.32 V.
     - ``ls_wl_rise`` and ``column_wl_rise``, 200 samples, on the extracted
       column; ``bitline_split`` at 0.8/1.32 V on sf_cold.
   * - R2
     - A shifter whose reset half is weak flips up, reports a good rise and
       never flips back, so the next access opens two rows.
     - serious
     - The bench drives the row up, down and up. ``flipped`` is 1 only if the
       wordline passes 90% of VDDA on both rises and falls below 10% between.
     - ``ls_flip``, 200 samples, on the extracted column.
   * - R3
     - A write at sf, -40 C, 0.8/1.32 V can fail, because the cell pull-up sees
       VDDA while the write devices see VDDP, and no run wrote at that pair.
     - serious
     - The write path is sized at that pair. read_path writes before it
       reads, and its split is signed by the written data, so a failed write
       gives a negative split.
     - ``bitline_split`` over the supply grid at every corner.
   * - R4
     - Input latches that reopen at the falling clock let a new row address
       reach the predecoder while the old gated line is still high (ss_cold,
       word 15 to word 16), and pulse a wrong row onto a written bitline.
     - serious
     - The latches and the precharge are enabled by NOR(CLK, CLKD), and CLKD
       falls only after the replica wordline has fallen. The checkerboard
       changes its pins right after the hold time.
     - ``function_tt`` and ``function`` at every corner, on the extracted
       driver column.
   * - R5
     - ``function`` and ``read_access`` would pass on the schematic, although
       the specification asks for the extracted driver column.
     - serious
     - The driver column is drawn and has a layout key in the macro's
       configuration, so every macro bench simulates its extraction, and a
       configuration of kind analog of its own. A met row is not held open.
     - ``function`` and ``read_access`` on the extracted column;
       ``column_wl_rise`` in ``signoff/wl_driver_column.toml``.
   * - R6
     - A split taken from two separate block runs rests on a 0.6 ns
       difference of two 3 ns delays, so 3% of either path is a 15% error.
     - serious
     - The yield model takes the wordline waveform, the precharge release
       and the SAE time from one read of the macro with bit slice 0 live,
       started by one clock edge, and integrates the cell current of a DC
       run of one column over that wordline.
     - ``model_agreement`` at every corner (the ``yield_model`` bench).
   * - R7
     - The checkerboard would need 17 to 30 CPU minutes, and the whole run
       about 120 minutes on two cores.
     - serious
     - The whole-macro decks run one transient each, with KLU and a 0.1 ns
       maximum step (see R10, R11). The cost is recorded in the README.
     - Seconds of each bench at each corner and wall time of ``.ci/run``,
       printed by ``.ci/run``.
   * - R8
     - The 256 off pull-downs alone leak 0.51 uA at ff_hot, above the 0.5 uA
       stretch.
     - minor
     - The figure counts only the bit slices' VDDA current, with the driver
       column on its own source. It is printed as unmet.
     - ``standby_leakage``, stretch (unmet).
   * - R9
     - With VDDA up and VDDP at 0 V the shifters are undefined and may open
       many rows onto precharged bitlines.
     - minor
     - One hold detector drives a 1.0/0.13 um hold in every shifter while
       VDDP is absent (R19).
     - ``power_up_current`` and ``power_up_wordline`` at every corner;
       ``power_up_shifters``, 200 samples at fs_hot and ff_hot.
   * - S1
     - After a read of 1, a write of 0 pulls the selected bitline low. The
       read pass gate is on, so the sense node follows to about |Vtp|, and an
       output latch driven straight from the sense nodes would set Q to the
       written data.
     - serious
     - The sense amplifier holds SO and SOB high while SAE is low (each is
       OR of its sense node and SAE_B), so the output latch moves only in a
       read. read_path ends with a write of the opposite data to the word
       just read.
     - ``q_hold_on_write`` at every corner.
   * - S2
     - No bench made sure that a write overturns a cell holding the opposite
       value. A cell left balanced, or already at the written value, hides a
       write path too weak to flip it.
     - serious
     - Every whole-macro bench presets each cell with ``.ic`` to the opposite
       of its first write and counts the cells still holding that preset just
       before the first edge.
     - ``preset_read_path`` and ``preset_checkerboard`` at every corner.
   * - S3
     - The physical checkerboard stores only 0000 or 1111 in a word and is
       blind to A[1], A[3], A[4] and A[5], so a decoder slip that makes two
       words share a row, or crossed data bits, still reads 256 bits back.
     - serious
     - The checkerboard checks that exactly the addressed wordline and column
       select rise in each access. A typical run writes 0001, 0010, 0100 and
       1000 into words 5, 26, 43 and 48, which differ in every address bit,
       and reads them back.
     - ``walking_bits`` and ``walking_selects`` at tt;
       ``selects_checkerboard`` at every corner.
   * - R10
     - The checkerboard stopped with "timestep too small" at ss_cold, ff_hot
       and fs_hot, and power_up at sf_cold, after a long accepted step that
       ended in a wordline falling.
     - serious
     - Every whole-macro transient runs with ``method=gear klu`` and a
       0.1 ns maximum step (1 ns in power_up), tolerances at their defaults.
       The power-up figure is the peak of the VDDA current averaged over
       10 ns, which no longer moves with the tolerance (Design failures).
     - ``function``, ``preset_checkerboard``, ``selects_checkerboard``,
       ``power_up_current`` and ``power_up_wordline`` at every corner.
   * - R11
     - Whole-macro runs set CI's time. read_path ran 37 times, three of them
       repeating another run's conditions, and the tt checkerboard came
       within a minute of its limit.
     - serious
     - KLU. read_path ran bit slice 0 with slices 1 to 3 as transistor
       loads on the shared lines, within 2% of the whole macro in access
       and split at every corner, at about a third of the CPU. Since the
       array is drawn, read_path holds the whole extracted array and so the
       whole macro, at 125 CPU-s a run at ss_cold against 49 before. The grid of the locked ``bitline_split`` row still pairs VDDP
       1.32 V with VDDA 1.08 V, which the bench raises to the legal
       1.32/1.32 V, so that point repeats another. The checkerboard keeps
       the whole macro.
     - Seconds of each bench at each corner, printed by ``.ci/run`` and
       kept in the README with the wall time of the whole run.
   * - R12
     - No minimum CLK high, low or cycle time was stated, and at tt a 5 ns
       cycle reads stale data right after a write.
     - serious
     - A clock search read a word, wrote the opposite data to another and
       read it back at once, and searched each time down to a value that
       failed, printing the last pass and the first fail; R27 replaced its
       sequence. The function
       benches run 8 ns high, 8 ns low and a 16 ns cycle, 25% above the
       rows' limits.
     - ``min_clock_high``, ``min_clock_low`` and ``min_cycle`` at every
       corner; setup and hold from ``make timing`` (outside CI).
   * - R13
     - The always-on power-up holds of the control shifters drew about
       5.7 uA from VDDA in standby.
     - serious
     - The hold's gate is high only while VDDP is absent (Design failures,
       Static current in the shifter holds), and it now comes from one
       detector for the macro (R20).
     - ``standby_macro`` at ff_hot, both rails, from a transient with CE
       low, at every legal supply pair; ``power_up_current`` and
       ``power_up_wordline``.
   * - R14
     - ``read_access`` was held open with a reason starting 'tool:' while
       signoff judged it met.
     - moderate
     - The row is out of the pending list.
     - ``signoff/pending`` as CI prints it.
   * - R15
     - Only the wordline shifter had a mismatch run.
     - moderate
     - ``shifters`` drives the precharge enable, the four read column
       selects and the sense chain's read shifter up, down and up into their
       own loads. The circuit fault ``shifter_pulldowns_narrow`` fails it.
     - ``shifters_flip``, 200 samples at ss_cold with VDDA 1.32 V; the
       slowest flip is printed beside it.
   * - R16
     - The sense offset was taken at one common mode, 75 mV below VDDA,
       while read_path splits the pair by 500 to 800 mV.
     - moderate
     - ``sense_offset`` bisects the offset with the pair 250 and 400 mV
       below VDDA, the common modes of a 500 and an 800 mV split with the
       high line at VDDA, and reports the worse, sign kept.
     - ``sa_offset``, 200 samples at every corner.
   * - R17
     - The driver column was drawn at a 1.8 um row pitch from a bitcell that
       had never been drawn, so it could not abut a real array.
     - serious
     - The bitcell is drawn (``layout/bitcell.tcl``, 3.27 by 1.16 um, the
       wordline on Metal2 at mid row) and tiled 16 by 16 with rows mirrored
       in pairs (``layout/bit_array.tcl``). Each has a configuration of kind
       analog, and every macro bench simulates the extracted array. The
       column keeps its 1.8 um pitch in this step and is redrawn at 1.16 um
       with the self-timed read.
     - ``signoff run signoff/bitcell.toml`` (``cell_read_snm``) and
       ``signoff run signoff/bit_array.toml``; ``function``,
       ``read_access`` and ``bitline_split`` on the extracted array and
       column. The column against the array in one GDS is the next step.
   * - R18
     - The two halves of each shifter are mirrored in their devices only, not
       in their metal, well edges or dummy poly.
     - serious
     - Next step: the column is redrawn at the array's pitch with the halves
       mirrored in everything that sets their current.
     - Next step: a symmetry check of the project's own in ``make rules``.
   * - R19
     - The 0.15/8 um holds only tipped a balanced start and could not reset
       a latched shifter. At fs_hot 2 of 75 samples latched a column select
       active at power-up, and at tt a loss of VDDP during an access left a
       wordline at 1.2 V for 2 us and more.
     - serious
     - A 1.0/0.13 um hold from OUT to VSS, gated by HOLD, with an off twin
       on OUTB, in every shifter and row driver, and a 2.0/0.13 um wordline
       clamp on HOLD in each row driver. A latch that a MOS capacitor starts
       in its held state keeps HOLD up early in a VDDA ramp, before the
       detector can conduct, and only VDDP resets it. The column selects
       and the sense chain's read shifter drive from OUT, so a select breaks before the next one makes, with an equal
       load on OUTB (Design failures, A column's deselect overlapped the
       next select at ss_cold).
     - ``power_up_shifters``, 200 samples at fs_hot and ff_hot;
       ``supply_loss_wordline`` and ``supply_loss_cells`` at ss_cold and
       ff_hot; ``power_up_wordline`` at every corner. ``power_up_current``
       is missed at ff_hot, where the holds release, and stands open in
       ``signoff/pending`` (Design failures, Power-up current past its
       limit at ff_hot).
   * - R20
     - The hold generator inside each control shifter drew more as VDDP fell
       below VDDA, about 150 nA a shifter at 0.8/1.32 V (ff_hot), and
       ``standby_macro`` ran only at 1.32/1.32 V.
     - serious
     - One detector for the macro, whose current cannot be zero at every
       legal pair (P3): 45.9 nA at most, at ff_hot with 0.8/1.32 V.
     - ``hold_current`` at ff_hot and ``standby_macro`` at ff_hot, both at
       every legal pair; ``hold_release`` at every corner.
   * - R21
     - The read is clocked: the wordline stays up for the whole high phase,
       every column discharges a bitline to 0 V, and the minimum low time is
       set by the shifters' weak PMOS.
     - serious for speed and energy
     - Next step: a self-timed read.
     - Next step.
   * - R22 to R24
     - The yield model's failure probability is a Gaussian margin read at 16
       to 31 sigma from 30 samples, its agreement holds only late in the
       read, and its spreads are held at each corner's own supplies.
     - serious, moderate
     - Next step: the model places sense enable.
     - Next step. ``model_agreement`` still holds at every corner on the
       extracted array.
   * - R25
     - The datasheet counts the path effort of the row path, which does not
       set the access.
     - moderate
     - Next step.
     - Next step.
   * - R26
     - ``wide_metal.py`` passed a wide line drawn in stepped pieces, and
       ``latchup.py`` counted a whole P+ strip as a tie if one contact
       touched it.
     - moderate
     - Runs are joined across steps shorter than the rule's space, and only
       Activ within 6 um of a contact counts as a tie, the rest being
       reported as LU.d1 (``doc/rules.rst``).
     - Both cases as unit tests of the scripts; ``make rules`` on the
       column, the cell and the array.
   * - R27
     - The clock minimums came from one access sequence. A read of opposite
       data in another column right after a read returned stale data above
       the stated minimum cycle, and below it unaddressed cells lost data.
     - serious for the datasheet
     - ``clock_high``, ``clock_low`` and ``clock_cycle`` run one sequence
       that holds every ordered pair of access kinds, each on another row and another column with opposite
       data, and checks every cell of the live slice at the end of each
       trial. The datasheet states that a clock below the minimum can
       corrupt words that were not addressed.
     - ``min_clock_high``, ``min_clock_low`` and ``min_cycle`` at every
       corner.
   * - D1
     - The hold detector's 1.0 pF MIM capacitor broke the rule that every
       device is an sg13_lv MOS transistor.
     - serious for the product
     - A MOS capacitor and a latch in its place.
     - ``foreign_devices``; the hold rows at every corner.

Of the lesser findings of the built specification's review, SAE fell 44 ps
(tt) and 75 ps (ss_cold) before SAE_B rose at the end of a read. SAE_B now
rises first, and ``read_path`` prints both margins and the clock to SAE. The
stale figures of ``doc/rules.rst`` and ``doc/layout.rst`` were replaced, and
the column's picture now shows two rows at a scale where the devices can be
seen. The others stay as they are, for these reasons:

* Bitlines that overshoot VDDA at ff_hot and undershoot 0 V when the
  precharge meets a discharged line, and a wordline that reaches 10% 22 to
  48 ps before the precharge is off, come from the full-swing clocked read,
  which the self-timed read of the next step replaces.
* The write line that floats between writes pulls the high bitline of the
  next write down. It costs write margin, and ``bitline_split`` at 0.8/1.32 V
  on sf_cold and ``cell_write`` cover the write at that pair.
* With CE low the input latches are transparent, so address pins toggle the
  predecoders and column-select shifters. This costs energy, not data, and
  ``standby_macro`` is taken with the pins still.
* VDDP ramped before VDDA is outside the supply sequence that the datasheet
  states.
* The model's 30-sample offset, its plot and the butterfly's SNM square, and
  the integrator's figures, belong to the next step with R22 to R25.

Of the lesser findings of the first cut's review, the level_shifter bench's
load cells now start from alternating data and its idle-row stand-in is
6.4 um wide, as its comment says. The write lines that float between writes
and the isolation that shares its gate with the sense amplifier's tail
cost margin, not function, and are left as they are.

A falling-edge race between the reopening latches and the gated predecoder had
almost no margin on the first budget. The late latch enable of R4 removes it,
so it has no row of its own.
