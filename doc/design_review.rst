Design review
=============

The plan of sokwl was reviewed before design work by working concrete cases
through it (headroom and timing at the worst corner, logic sequences, the CPU
time of the longest run). A second reading of the plan and the specification
added three cases on verification. The table keeps each fault that was shown,
what was done about it and the run that covers it. Runs marked *exists* are
part of ``signoff run signoff/sokwl.toml`` today; the others come with later
parts of the macro.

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
     - ``ls_wl_rise``, 200 samples (exists); ``bitline_split`` at 0.8/1.32 V
       on sf_cold (exists).
   * - R2
     - A shifter whose reset half is weak flips up, reports a good rise and
       never flips back, so the next access opens two rows.
     - serious
     - The bench drives the row up, down and up. ``flipped`` is 1 only if the
       wordline passes 90% of VDDA on both rises and falls below 10% between.
     - ``ls_flip``, 200 samples (exists).
   * - R3
     - A write at sf, -40 C, 0.8/1.32 V can fail, because the cell pull-up sees
       VDDA while the write devices see VDDP, and no run wrote at that pair.
     - serious
     - The write path is sized at that pair. read_path writes before it
       reads, and its split is signed by the written data, so a failed write
       gives a negative split.
     - ``bitline_split`` over the supply grid at every corner (exists).
   * - R4
     - Input latches that reopen at the falling clock let a new row address
       reach the predecoder while the old gated line is still high (ss_cold,
       word 15 to word 16), and pulse a wrong row onto a written bitline.
     - serious
     - The latches and the precharge are enabled by NOR(CLK, CLKD), and CLKD
       falls only after the replica wordline has fallen. The checkerboard
       changes its pins right after the hold time.
     - ``function_tt`` (exists, met); ``function`` at every corner (exists,
       pending: it needs the extracted driver column, and three corners stop
       in ngspice before the end).
   * - R5
     - ``function`` and ``read_access`` would pass on the schematic, although
       the specification asks for the extracted driver column.
     - serious
     - Both rows stay in the pending list with their schematic figures until
       the column is drawn and extracted.
     - ``function``, ``read_access`` once the column is drawn (not yet).
   * - R6
     - A split taken from two separate block runs rests on a 0.6 ns
       difference of two 3 ns delays, so 3% of either path is a 15% error.
     - serious
     - The yield model takes the wordline waveform and the SAE time from one
       block run started by one clock edge.
     - ``model_agreement`` (not yet: the yield model is not built).
   * - R7
     - The checkerboard would need 17 to 30 CPU minutes, and the whole run
       about 120 minutes on two cores.
     - serious
     - The checkerboard bench allows 60 minutes. No deck fixes a small
       transient step, and the whole-macro decks run one transient each. The
       cost is recorded in the README.
     - CPU time of each bench and wall time of ``.ci/run`` (recorded).
   * - R8
     - The 256 off pull-downs alone leak 0.51 uA at ff_hot, above the 0.5 uA
       stretch.
     - minor
     - The figure counts only the bit slices' VDDA current, with the driver
       column on its own source. It is printed as unmet.
     - ``standby_leakage``, stretch (exists, unmet).
   * - R9
     - With VDDA up and VDDP at 0 V the shifters are undefined and may open
       many rows onto precharged bitlines.
     - minor
     - Each shifter has a long, always-on NMOS that holds its output at the
       inactive level while VDDP is down.
     - ``power_up_current`` and ``power_up_wordline`` (exist, pending at
       sf_cold, where the run stops in ngspice).
   * - R10
     - After a read of 1, a write of 0 pulls the selected bitline low. The
       read pass gate is on, so the sense node follows to about |Vtp|, and an
       output latch driven straight from the sense nodes would set Q to the
       written data.
     - serious
     - The sense amplifier holds SO and SOB high while SAE is low (each is
       OR of its sense node and SAE_B), so the output latch moves only in a
       read. read_path ends with a write of the opposite data to the word
       just read.
     - ``q_hold_on_write`` at every corner (exists).
   * - R11
     - No bench made sure that a write overturns a cell holding the opposite
       value. A cell left balanced, or already at the written value, hides a
       write path too weak to flip it.
     - serious
     - Every whole-macro bench presets each cell with ``.ic`` to the opposite
       of its first write and counts the cells still holding that preset just
       before the first edge.
     - ``preset_read_path`` at every corner (exists, met);
       ``preset_checkerboard`` at every corner (exists, pending where the
       checkerboard stops).
   * - R12
     - The physical checkerboard stores only 0000 or 1111 in a word and is
       blind to A[1], A[3], A[4] and A[5], so a decoder slip that makes two
       words share a row, or crossed data bits, still reads 256 bits back.
     - serious
     - The checkerboard checks that exactly the addressed wordline and column
       select rise in each access. A typical run writes 0001, 0010, 0100 and
       1000 into words 5, 26, 43 and 48, which differ in every address bit,
       and reads them back.
     - ``walking_bits`` and ``walking_selects`` at tt (exist, met);
       ``selects_checkerboard`` at every corner (exists, pending where the
       checkerboard stops).

A falling-edge race between the reopening latches and the gated predecoder had
almost no margin on the first budget. The late latch enable of R4 removes it,
so it has no row of its own.
