# sokwl

sokwl is a 64-word by 4-bit synchronous SRAM macro for the IHP SG13G2 process, made for a low-voltage microcontroller. Its periphery runs from the logic rail VDDP (0.8 to 1.32 V) and its bitcell array from the array rail VDDA (1.08 to 1.32 V), so reads and writes keep working when the logic rail is scaled down. VDDP must never exceed VDDA. Every device is an sg13_lv MOS transistor. The leaf cells are xschem schematics in `cells/`, the levels above them are SPICE subcircuits in `spice/`, and the wordline driver column, the bitcell and the 16 x 16 array are also drawn, in `layout/`. The macro has no synthesized logic, so it has no logic bench, flow or logic fault. If you integrate the macro, read the datasheet (`doc/datasheet.rst`), which gives the pins, supplies, timing per corner, energy, standby current, every row's figure at every corner and the decoder's path-effort count. A Python yield model in `model/` predicts the bitline split at sense enable and the read-failure probability over the legal supply range (`doc/yield_model.rst`).

## Block diagram

```
                 A[5:4]        A[3:2]                   A[1:0]
                    |             |                        |
  CLK, CE, WE  -> control: clock gate, input latches, predecoders, column decoder
  D[3:0]            |   P1 (gated by CLK)    P0             |  CSR_B (VDDA), CSW (VDDP)
                    v                                       v
           wordline driver column          +-------------------------------------+
           16 x (P0.P1 -> level shifter -> | 16 rows x 16 columns of 6T cells    |
                 wordline inverter, VDDA)  |   (VDDA)                            |
                    |  WL[15:0] ---------> +-------------------------------------+
                    |                      | precharge, column mux, per bit:     |
           sense-enable chain (replica     | sense amplifier, write driver,      |
           predecoder, row and wordline)   | output latch (VDDP)  -> Q[3:0]      |
                    |  SAE, SAE_B, CLKD -> +-------------------------------------+
```

Each data bit owns four adjacent columns behind a 4:1 mux, so one row holds four words. A[1:0] select the column, A[3:2] the predecoded line P0 and A[5:4] the clock-gated line P1. The select edge of a row enters its level shifter through two series NMOS on P0 and P1. The sense-enable chain starts from the same clock, runs through a replica predecoder and row driver loaded like a real wordline, and then through inverters on VDDA, so sense enable tracks the wordline at every legal supply pair.

## Pins

| pin | direction | rail | function |
|---|---|---|---|
| CLK | in | VDDP | a rising edge starts an access; the high phase is the access, the low phase the precharge |
| CE | in | VDDP | static enable; while it is low no wordline, precharge edge or sense enable toggles |
| WE | in | VDDP | 1 writes, 0 reads; latched at the rising edge |
| A[5:0] | in | VDDP | word address; latched at the rising edge |
| D[3:0] | in | VDDP | write data; latched at the rising edge |
| Q[3:0] | out | VDDP | read data; holds until the next read resolves |
| VDDP, VDDA, VSS | supply | | logic rail, array rail, common ground |

The input latches open only after the wordline of the previous access has fallen (NOR of CLK and the delayed clock CLKD), so you can change A, D and WE right after the hold time. Bring VDDA up first and VDDP second. Ramp VDDP from 0 V to its value over 50 ns or longer, at power-up and when it returns after a loss, and start the first access 100 ns or more after VDDP is up: HOLD falls only once VDDP has passed the hold's release voltage, and then through a 0.15/1 um NMOS, so after a faster rise HOLD can still be up at the first clock edge, and the first read then returns wrong data. While VDDP is absent, one hold detector holds every level shifter at its inactive output, and if VDDP is lost during an access it closes the open row (Shifter hold, below).

## Timing

Each corner's timing is in the table below, in ns at the macro pins, with every pin driven through a kit buffer and CLK's edges at VDDP/2. The clock minimums come from three benches of the CI run on commit a9d7cca, `clock_high`, `clock_low` and `clock_cycle`. Each runs one sequence of five accesses that holds every ordered pair of access kinds: a read of word 46, a read of word 0, a write to word 63, a write to word 20 and a read of word 39, each on another row and another column than the access before and with the opposite data. Every read is checked, and so is every cell of the live bit slice at the end of the trial. Each bench bisects on a log scale in five trials: the high time between 8 and 0.1 ns at 8 ns low, the low time between 8 and 1.0 ns at 8 ns high, and the cycle between 16 and 2.0 ns at 50% duty. Neither end is run, and a search gives a figure only if one of its trials passed and one failed. The figure is the shortest trial that passed and the value in parentheses the longest below it that failed. Clock to Q is the slowest of the 64 reads of the checkerboard in the same run, at the corner's own supplies, to Q at VDDP/2.

| corner | VDDP/VDDA (V), temp | min CLK high (fails at) | min CLK low (fails at) | min cycle (fails at) | clock to Q |
|---|---|---|---|---|---|
| tt | 1.0/1.2, 27 C | 0.30 (0.26) | 3.44 (3.22) | 6.87 (6.44) | no figure |
| ss_cold | 0.8/1.08, -40 C | 1.18 (1.03) | 6.17 (5.78) | 12.34 (11.56) | 3.27 |
| ff_hot | 1.32/1.32, 125 C | 0.15 (0.13) | 2.33 (2.18) | 4.65 (4.36) | 0.72 |
| sf_cold | 0.8/1.08, -40 C | 0.89 (0.78) | 4.76 (4.46) | 9.51 (8.92) | 2.29 |
| fs_hot | 1.08/1.08, 125 C | 0.26 (0.23) | 3.91 (3.67) | 7.83 (7.34) | 1.28 |

The wordline of an access falls only after CLK falls, and the bitlines must then be precharged before the next edge, so the low phase needs more time than the high phase at every corner. Below the minimum, a read returns the old data or a written cell keeps its old value, and an access can also corrupt words that were never addressed: at tt with 8 ns high and 2.18 ns low, the read of word 0 right after the read of word 46 failed, and words 0, 1, 2 and 23 lost their data, of which 1, 2 and 23 had not been addressed (Design failures, Clock minimums missed back-to-back reads). The function benches (checkerboard, walking, read_path) run 8 ns high, 8 ns low and a 16 ns cycle, 30% above the longest minimum low time and 30% above the longest minimum cycle, both at ss_cold. The project rows `min_clock_high`, `min_clock_low` and `min_cycle` hold every corner to 6.4, 6.4 and 12.8 ns, which keeps that margin at 25% or more.

Setup and hold come from `make -j5 timing`, outside CI. For each pin group the search moves only that group, one trial a step, over 4 to -1 ns of setup or 2 to -3 ns of hold in seven halvings, so each figure is the last passing value and lies within 0.04 ns of the first failing one. The row search moves A2 and the column search A0; A[5:3] and A1 were not searched. D[3:0] move together. Every word of bit slice 0 is checked at the end of each trial, so a write taken early or late also fails. **These figures are those recorded at commit 15d957c, on the design before the shifter holds, the drawn array and the column-select change, and have not been searched again.** The input latches and the predecoders have not changed since, but the loads behind the column decoder have.

| corner | setup A2 | setup A0 | setup D | setup WE | hold A2 | hold A0 | hold D | hold WE |
|---|---|---|---|---|---|---|---|---|
| tt | 0.12 | 0.20 | 0.07 | 0.07 | 0.03 | 0.02 | 0.07 | 0.07 |
| ss_cold | 0.33 | 0.38 | 0.30 | 0.26 | 0.08 | 0.07 | 0.08 | 0.08 |
| ff_hot | 0.11 | 0.15 | 0.04 | 0.04 | 0.03 | 0.03 | 0.03 | 0.03 |
| sf_cold | 0.27 | 0.29 | 0.23 | 0.24 | 0.15 | 0.13 | 0.15 | 0.11 |
| fs_hot | 0.11 | 0.28 | 0.04 | 0.04 | 0.03 | 0.02 | 0.03 | 0.03 |

The function benches change their inputs 1 ns after each rising edge, well beyond every hold time, and 15 ns before the next edge.

## Results

The figures below are those of `signoff run signoff/sokwl.toml` in the CI run of `.ci/run` on a fresh clone at commit bd12abf, with an empty HOME (its table is `build/signoff/sokwl/spec/table.md`). Every macro bench simulates the 16 x 16 array, the lone bitcells of the column benches and the driver column from their layouts, extracted with capacitance only, and every other block from its schematic with estimated wire loads; signoff therefore reports each row as met "on the schematic". Only `model_agreement` comes from the yield model. **In that run the macro's verdict was SIGNOFF OPEN, so the macro is not signed off.** Every checkerboard ran to its end, and every row is met at every corner it names but two: `power_up` at ss_cold stopped with "timestep too small" at 1.3937 us, so `power_up_current` and `power_up_wordline` have no figure there (Design failures, Sense amplifiers' firing stopped two runs), and `power_up_current` is missed at ff_hot. Both stand in `signoff/pending`, with the stretch row `standby_leakage` and two unbuilt parts of the driver column (Sign-off, below). The driver column, the bitcell and the array were each SIGNOFF PASS in the same run.

Specification rows:

| row | limit | worst figure | at |
|---|---|---|---|
| function_tt | at least 256 | 256 | tt |
| function | at least 256 | 256 | every corner |
| read_access | at most 6 ns | 3.259 ns | ss_cold, -40 C |
| bitline_split | at least 100 mV | 411.5 mV | sf_cold, 0.8/1.08 V |
| sa_offset | -45 to 45 mV | 31.31 mV | tt, 3 sigma of 200 samples |
| ls_flip | every sample | 200 of 200 | ss_cold, VDDA 1.32 V |
| ls_wl_rise | at most 1.2 ns | 0.6225 ns | ss_cold, VDDA 1.32 V, 3 sigma of 200 samples |
| read_snm | at least 50 mV | 81.03 mV | ff_hot, VDDA 1.08 V, 3 sigma of 200 samples |
| read_energy | at most 4 pJ | 1.491 pJ | tt |
| write_energy | at most 4 pJ | 1.566 pJ | tt |
| standby_leakage | at most 0.5 uA | 1.455 uA | ff_hot |
| model_agreement | -15 to 15 % | -10.21 % | ss_cold |

The project's own rows, from the design review:

| row | limit | worst figure | at |
|---|---|---|---|
| min_clock_low | at most 6.4 ns | 6.169 ns | ss_cold |
| min_clock_high | at most 6.4 ns | 1.176 ns | ss_cold |
| min_cycle | at most 12.8 ns | 12.34 ns | ss_cold |
| power_up_current | at most 100 uA | 114.7 uA, missed; no figure at ss_cold, where the run stopped | ff_hot |
| power_up_wordline | at most 200 mV | 170.1 mV; no figure at ss_cold, where the run stopped | sf_cold |
| supply_loss_wordline | at most 50 ns | 44.07 ns | ss_cold |
| supply_loss_cells | at least 256 | 256 | ss_cold |
| preset_checkerboard | at least 256 | 256 | every corner |
| selects_checkerboard | at most 0 | 0 | every corner |
| walking_bits | at least 16 | 16 | tt |
| walking_selects | at most 0 | 0 | tt |
| standby_macro | at most 6 uA | 5.070 uA | ff_hot, 1.32/1.08 V, run at 1.32/1.32 V |
| preset_read_path | at least 256 | 256 | tt, 0.8/1.08 V |
| q_hold_on_write | at most 80 mV | 0.0002162 mV | ff_hot, 1.32/1.08 V, run at 1.32/1.32 V |
| shifters_flip | every sample | 200 of 200 | ss_cold, VDDA 1.32 V |
| power_up_shifters | every sample | 400 of 400 | ff_hot; fs_hot |
| hold_current | at most 50 nA | 45.86 nA | ff_hot, 0.8/1.32 V |
| foreign_devices | at most 0 | 0 | the schematic netlists |
| hold_release | at most 700 mV | 623.9 mV | ss_cold, VDDA 1.32 V |
| cell_write | every sample | 200 of 200 | sf_cold, 0.8/1.32 V |
| cell_write_time | at most 0.42 ns | 0.09136 ns | sf_cold, 0.8/1.32 V, 3 sigma of 200 samples |

`power_up_current` is missed at ff_hot, where HOLD releases as VDDP rises through about 0.37 V (Design failures, Power-up current past its limit at ff_hot). `min_clock_low` and `min_cycle` are met at ss_cold with 4% to spare, and the function benches keep their 30% margin above those minimums (Timing).

The whole macro at each corner, from the same run:

| corner | checkerboard bits, presets, wrong selects | clock to Q (ns) | smallest split (mV) | sa_offset, 3 sigma (mV) | read SNM, mean minus 3 sigma (mV) | read, write energy (pJ) | power-up current (uA), wordline (mV) |
|---|---|---|---|---|---|---|---|
| tt | 256, 256, 0 | 1.226 | 469.4 | 31.3 | 154.7 | 1.491, 1.566 | 71.9, 159.8 |
| ss_cold | 256, 256, 0 | 3.268 | 450.9 | 30.3 | 200.1 | 1.076, 1.155 | run stopped |
| ff_hot | 256, 256, 0 | 0.717 | 430.5 | 29.8 | 81.0 | 2.471, 2.649 | 114.7, 114.3 |
| sf_cold | 256, 256, 0 | 2.288 | 411.5 | 30.8 | 198.1 | 1.098, 1.193 | 71.7, 170.1 |
| fs_hot | 256, 256, 0 | 1.282 | 515.6 | 30.1 | 88.2 | 1.408, 1.510 | 46.4, 87.8 |

Clock to Q is the slowest of the checkerboard's 64 reads at the corner's own supplies, the split is the smallest over the supply grid of `bitline_split`, and the energies are the checkerboard's average per access, both rails, which the specification holds only at tt. The offset is taken at 250 and 400 mV below VDDA and the worse of the two counts. The read SNM is the macro's `read_snm` bench on the extracted bitcell at VDDA 1.08 V.

With CE low and the clock stopped, the whole macro draws 2.94 uA from VDDA and 2.13 uA from VDDP at ff_hot with 1.32/1.32 V (`standby_macro`, worst of the legal supply grid), against 1.455 uA for the 256 bitcells alone (`standby`). The limit of 6.0 uA follows from the array's share of the macro's transistor width, 333 of 1,379 um, so a static path of the 2.9 uA that one of the old shifter holds drew would show. In the power-up run VDDA ramps over 2 us with VDDP at 0 V, and then VDDP ramps; the current is averaged over 10 ns windows.

## Yield model

The `yield_model` bench runs `model/yield_model.py` once at each corner. It simulates one read of the macro from one clock edge at the corner's own supplies and at the four corners of the legal supply range, and a DC sweep and a ramp of one column. It integrates C(V) dV/dt = -I(V_WL(t), V) over that read's own wordline from the precharge release to sense enable, and compares the split with the transistors' split of the same read. 30 mismatch samples each of the cell current, the sense offset and the wordline driver's delay give the random terms of the read margin, which it fits over VDDP and VDDA. The equations, runs and limits are in `doc/yield_model.rst`. The figures come from the model in the CI run on commit a9d7cca:

| corner | transistors (mV) | model (mV) | error | worst margin over the legal range | log10 failure per bit there |
|---|---|---|---|---|---|
| tt | 598.62 | 547.07 | -8.61% | 18.5 sigma | -76.1 |
| ss_cold | 521.50 | 468.24 | -10.21% | 12.0 sigma | -32.6 |
| ff_hot | 600.65 | 568.43 | -5.36% | 24.7 sigma | -134.1 |
| sf_cold | 469.10 | 426.52 | -9.08% | 13.0 sigma | -38.4 |
| fs_hot | 573.97 | 521.69 | -9.11% | 18.9 sigma | -79.2 |

The worst pair is VDDP 0.8 V with VDDA 1.32 V at every corner. The cell current's spread is the largest random term. The split at sense enable, about 469 to 601 mV in these reads, is far above the sense offset, so sense enable could come earlier and still leave a wide margin. `tests/test_yield_model.py` checks the equations against known answers (I t / C for a constant current, a leak on the high side, a late wordline, a ramp's capacitance, a margin of 3 sigma either sign), the choice of the worst in both orders, and that a missing, garbled or wrongly shaped simulation output fails.

## Shifter hold

Each level shifter and each row driver has a 1.0/0.13 um NMOS from OUT, its active-going output, to VSS, gated by one HOLD line, and an equal NMOS on OUTB with its gate at VSS, so the two halves carry the same load. At VDDA 1.32 V the hold sinks 20 times the current of the latch PMOS at sf_cold, so it resets a latched shifter. Each row driver also has a 2.0/0.13 um clamp from WL to VSS on HOLD. One detector in the control block (`cells/hold_detector.sch`) drives HOLD. A 0.15/24 um PMOS with its gate on VDDP, against an NMOS on VDDP and with a weak feedback PMOS, raises the node SENSE once VDDP falls below the trip voltage. Its PMOS sees VDDA - VDDP, so its current cannot be zero at every legal pair, and the project row `hold_current` bounds it. SENSE pulls HOLD up at once through a 1/0.5 um PMOS gated by SENSE_B, its inverse, and sets a latch on VDDA (HELD high, HELD_B low) whose 6/0.5 um PMOS, gated by HELD_B, then keeps HOLD up. Only two NMOS in series reset the latch, one gated by VDDP and one by SENSE_B, so HOLD falls only once VDDP is up. Early in a VDDA ramp, before the detector's PMOS conducts, the latch starts in its held state through a MOS capacitor, a 10 x 10 um PMOS with its gate on HELD_B and its well and diffusions on VDDP, which is then at 0 V; at the hot corners the latch's own PMOS sets it. The capacitor is in depletion during the ramp and stays near depletion while VDDP is up, so it leaks picoamperes. HOLD then follows VDDA through the 6/0.5 um PMOS, whose long channel conducts more than a short one at low VDDA and leaks a tenth as much at ff_hot. Every device of the detector is an sg13_lv MOS transistor (project row `foreign_devices`), and its capacitor takes 100 um2 of gate (Design failures, Hold capacitor was not a MOS device). The read column selects and the sense chain's read shifter are driven from OUT, whose fall through the shifter's NMOS ends a select at once, so a select breaks before the next one makes; an equal inverter on OUTB keeps the halves' loads matched, so HOLD still sets each shifter at power-up (Design failures, A column's deselect overlapped the next select at ss_cold).

Every figure below comes from the CI run of commit bd12abf, with the extracted array and driver column in the macro benches and schematics elsewhere. CPU is the seconds of each bench in that run, summed over its corners and samples (Simulation cost).

| row | limit | figure | at | CPU s |
|---|---|---|---|---|
| hold_current | at most 50 nA | 45.9 nA | ff_hot, 0.8/1.32 V | 32, every corner |
| hold_release | at most 700 mV | 624 mV | ss_cold, VDDA 1.32 V | same runs |
| foreign_devices | 0 | 0 | the schematic netlists | under 1 |
| power_up_shifters | every output inactive from half of VDDA on, 200 samples | 200 of 200 at each | fs_hot, ff_hot | 616 |
| power_up_wordline | at most 200 mV | 170.1 mV at sf_cold (87.8 to 170.1 at the four corners that ran through; the ss_cold run stopped) | | 1,972, five corners |
| power_up_current | at most 100 uA, 10 ns average | 114.7 uA at ff_hot, missed; 46.4 to 71.9 at tt, sf_cold and fs_hot; the ss_cold run stopped | | same runs |
| supply_loss_wordline | at most 50 ns | 44.1 ns, 12.9 ns | ss_cold, ff_hot | 543 |
| supply_loss_cells | 256 cells intact | 256, 256 | ss_cold, ff_hot | same runs |
| standby_macro | at most 6.0 uA, both rails | 5.070 uA; 3.998 to 5.070 over the grid | ff_hot | 235 |

The detector's trip and release (VDDP falling and rising over 10 us) and its assertion time (VDDP falling to 0 V in 10 ns, from the start of the fall to HOLD at 90% of VDDA), at each corner's own VDDP and at both ends of VDDA's range. At ff_hot, whose VDDP is 1.32 V, the bench raises VDDA to 1.32 V for the 1.08 V point, so both columns give the same run.

| corner | VDDP (V) | trip (mV), VDDA 1.08 / 1.32 V | release (mV), VDDA 1.08 / 1.32 V | assertion (ns), VDDA 1.08 / 1.32 V | current, VDDP up (nA), VDDA 1.08 / 1.32 V |
|---|---|---|---|---|---|
| tt | 1.0 | 344 / 376 | 484 / 509 | 43.7 / 34.4 | 0.250 / 0.944 |
| ss_cold | 0.8 | 439 / 486 | 600 / 624 | 44.6 / 32.1 | 0.0297 / 4.02 |
| ff_hot | 1.32 | 231 / 231 | 369 / 369 | 19.1 / 19.1 | 22.6 / 22.6 |
| sf_cold | 0.8 | 437 / 469 | 575 / 597 | 38.8 / 30.8 | 0.164 / 17.7 |
| fs_hot | 1.08 | 221 / 253 | 362 / 387 | 48.7 / 38.3 | 5.99 / 7.79 |

In the supply-loss bench VDDP falls to 0 V in 10 ns, 3 ns into a read and again into a write of the whole macro, stays at 0 V for 100 ns and returns over 50 ns with CLK low, and the 256 storage nodes are probed 50 ns later. The wordline limit of 50 ns bounds how long an open row draws read current from the precharged bitlines after VDDP is gone; at ss_cold it holds with 5.9 ns to spare, and most of the 44.1 ns is the time that the detector's PMOS takes to raise SENSE. The power-up bench of the shifters checks from half of VDDA on, because below that nothing in the array conducts and the control shifters' outputs drift with leakage, up to 80.5 mV at fs_hot and 106.2 mV at ff_hot over the whole ramp in the run above. The wordlines are checked over the whole ramp and stay below the project's 200 mV, because the latch carries HOLD with VDDA and the clamp holds them (Design failures, Wordline rose early in the power-up ramp, and Hold capacitor was not a MOS device).

The holds' cost to the read path is part of the before-and-after table of The macro on the extracted array, below. At the end of a read SAE_B now rises before SAE falls (Design failures, SAE fell before SAE_B rose).

## Driver column layout

The 16 row drivers are drawn by a short Magic Tcl script, `layout/wl_driver_column.tcl`, at the bitcell's planned row pitch of 1.8 um. In each row the two halves of the level shifter are mirror images about the VDDA tie between them in their devices (MP1 and MP2) only (Design review, R18), every well and substrate area has its own tie, and the ports P0, P1, HOLD, VDDP, VDDA, VSS and WL are labelled on metal. The hold MNH and its twin MNHB sit side by side at the array edge of each row, mirrored about a VSS tie, with HOLD on Metal3 over their gates and the wordline clamp MNWH beyond them. `doc/layout.rst` describes the floorplan and `doc/rules.rst` the rule scripts.

![driver column](doc/wl_driver_column.png)

| figure | value | from |
|---|---|---|
| size | 34.43 um by 30.08 um, 1,035.65 um2 (1.5 um wider since the wordline inverter's NMOS went to 3.0 um) | `signoff run signoff/wl_driver_column.toml`, CI run of a9d7cca |
| DRC | 0 errors in the kit's KLayout deck; density and antenna rules not run | same |
| LVS | 224 devices and 28 ports match the schematic | same |
| wiring capacitance | 269.5 fF in all, capacitance only | same |
| LU.b, N+ to substrate tie | 0 violations, worst distance 4.5 um against 20 um | `make rules`, same run |
| wide-metal spacing | 0 violations; no line is wide enough for a wide-metal rule to apply | `make rules`, same run |
| column_wl_rise, extracted column and cells | 0.623 ns mean plus 3 sigma of 200 samples, every sample flipping, against 1.2 ns | `signoff run signoff/wl_driver_column.toml`, same run, ss_cold, VDDA 1.32 V |

In the macro's configuration the column has a layout key, so every macro bench simulates its extraction in place of the schematic, and the estimated wire loads that the schematic column carried are gone. The bitcells on the wordlines of the column's own bench are the drawn cell's extraction.

## Bitcell and array layout

The 6T cell is drawn by `layout/bitcell.tcl`, dense under the kit's logic rules, at a pitch of 3.27 um along the wordline by 1.16 um along the bitline. The array, `layout/bit_array.tcl`, tiles it 16 x 16 with rows and columns mirrored in pairs, between two tie rows that tie the substrate (VSS) and the well and join the VDDA and VSSA lines. The cells' NMOS sources are their own net, VSSA, apart from the substrate. The wordline runs in Metal2 at the middle of each row, at y = 1.16 (r + 1.5) um from the array's lower edge, and leaves the left edge there. The driver column is still drawn at the 1.8 um pitch of the plan, so it cannot yet abut the array (Design review, R17); it is redrawn at 1.16 um in the next step. `doc/layout.rst` describes the cell, the array, the lone cell's tie rows and every port.

![bitcell](doc/bitcell.png)

| figure | value | from |
|---|---|---|
| cell pitch, array size | 3.27 um by 1.16 um; 52.32 um by 20.88 um with the tie rows | `layout/bitcell.tcl`, `layout/bit_array.tcl` |
| DRC | 0 errors in the kit's KLayout deck, cell and array; density and antenna rules not run | `signoff run` of `signoff/bitcell.toml` and `signoff/bit_array.toml`, CI run of a9d7cca |
| LVS | cell: 6 devices, 6 ports; array: 1,536 devices, 51 ports | same |
| LU.b, LU.d1, wide-metal spacing | 0 violations; worst N+ to tie distance 9.6 um in the array | `make rules`, same run |
| cell_read_snm, extracted cell | 81.0 mV at ff_hot, mean minus 3 sigma of 200 samples at VDDA 1.08 V, against 50 mV (84.6 mV on the schematic before the drawing) | `signoff run signoff/bitcell.toml`, same run |
| cell_write, cell_write_time | every one of 200 samples writes 0 and then 1; 0.091 ns mean plus 3 sigma from the wordline at half VDDA to Q crossing QB, against 0.42 ns; sf_cold, 0.8/1.32 V | `signoff run signoff/sokwl.toml`, same run |
| array_standby_leakage (stretch) | 1.276 uA at ff_hot, missed against 0.5 uA | `signoff run signoff/bit_array.toml`, same run |
| array_hold | 256 of 256 cells keep their checkerboard at tt, ss_cold and ff_hot | same |

Every bench that holds a lone bitcell simulates its extraction: the macro's configuration, the driver column's and the cell's own give the bitcell its layout key. The `cell_write` rows sit in `signoff/sokwl.toml`, because the column periphery that drives the write is not drawn, and a row of a configuration of kind analog must hold on drawn blocks only.

### The macro on the extracted array

The macro instantiates the extracted array (`spice/sokwl.spice`, VSSA tied to VSS inside the macro), and each bit slice holds only the periphery of its four columns, with BL and BLB ports. The bitlines carry the array's own wire, and the wire estimate that the schematic array carried is gone; the column mux keeps its estimate of 5 um of stub. `read_path` and the clock benches simulate the whole macro. Every deck reaches a cell of the array through the extracted netlist's flat names (xsokwl.xarray.xr0c0_q), which one helper in each generator writes (`cell_node`), so the whole-macro decks need the array's layout and reach no cell with `--schematic`.

The table compares the CI run of commit 368c425, the last before the drawing, with the CI run of commit a9d7cca. The later run also carries the other changes of this step: the shifter holds and their detector, the wordline inverter's NMOS at 3.0 um, the column selects driven from OUT and the sense amplifier's wire estimate, so the difference is not the array's alone.

| figure | CI run of 368c425: schematic array, plan's wire estimate | CI run of a9d7cca: extracted array |
|---|---|---|
| bitline capacitance, tt | 8.55 fF (the plan's estimate, measured the same way) | 10.96 fF (`doc/layout.rst`, outside CI) |
| read_access, ss_cold, 0.8/1.08 V, -40 C and 125 C | 3.174 and 2.477 ns | 3.260 and 2.520 ns |
| bitline_split, smallest over the supply grid | 574.2 mV (sf_cold, 0.8/1.08 V) | 411.6 mV (sf_cold, 0.8/1.08 V) |
| bitline_split, ss_cold, smallest over the grid | 642.7 mV (1.08/1.08 V) | 450.8 mV (1.08/1.08 V) |
| read and write energy, tt | 1.353 and 1.452 pJ | no figure (the run stopped) pJ |
| read SNM, ff_hot, mean minus 3 sigma | 84.6 mV (schematic cell) | 81.0 mV (extracted cell) |
| yield model against the transistors, worst corner | +2.55% (ff_hot) | -10.21% (ss_cold) |

The split falls by about a third because the extracted bitline carries 28% more capacitance than the plan's estimate; it stays far above 100 mV. The read slows by about 0.09 ns at ss_cold. The yield model's cell current and bitline capacitance still come from a column of 16 lone cells, not from the array, so its error has moved by 7 to 10 points; it stays inside the limit of 15%. A column cut from the drawn array in the model's deck is the likely remedy, and was not tried.

## Verification beyond the rows

Four planted faults are patches under `tests/faults/` that signoff applies to a copy of the project. Each must turn a passing item into a failing one, and each does in the CI run of commit a9d7cca.

| fault | slip | caught by |
|---|---|---|
| `shifter_pulldowns_narrow` | the control shifter's input pair entered as 0.16 um in place of 1.6 um | `shifters_flip`: at ss_cold with VDDA 1.32 V no sample flips |
| `cell_pulldowns_weak` | the cell pull-downs entered at the pull-ups' size, 0.15/0.25 um in place of 0.3/0.13 um | `read_snm`: -0.645 mV at fs_hot, mean minus 3 sigma; the yield model's read current at ff_hot falls from 74.1 to 19.2 uA on a patched copy of an earlier design (`doc/yield_model.rst`) |
| `predecode_lines_too_wide` | the column's predecode lines widened to 0.43 um at their 0.65 um pitch | the wide-metal script (`make rules`): M2.e, 0.22 um against 0.24 um |
| `vssa_contact_missing` | the contact on the pull-downs' shared VSSA source left out of the bitcell | LVS of the array (`signoff run signoff/bit_array.toml`): port VSSA lacks 512 NMOS sources in the layout |

The whole-macro decks write their measurements as loops in their `.control` blocks over short tables of accesses, so the checkerboard deck reads in 510 lines where it had 5,639. The walking bench at tt gave the same 323 measurement lines and the same Newton iteration count before and after the change (`signoff sim signoff/sokwl.toml walking --corner tt`, 168 and 177 s user), and the CI run after that change gave every row's value unchanged.

`read_path` and the clock benches hold the whole extracted array and every bit slice, the whole macro; the reduced read path of one slice that they once used was retired because the loads it saved were mostly the 192 cells of the other slices.

`make crossings`, run outside CI on an earlier design (before the shifter holds and the drawn array), took each block's shortest bench to slow transistors at -40 C with the lowest supplies, fast transistors at 125 C with VDDP 0.8 V and VDDA 1.08 V, and each process corner against the opposite passives. No block stopped working or missed a row there (`doc/crossings.rst`). The review of the plan and of the first cut, with the run that covers each finding, is in `doc/design_review.rst`, and each failure met on the way, with its cause and fix, in `doc/failures.rst`.

## Simulation cost

All figures in this section come from the CI run of `.ci/run` on a fresh clone of commit bd12abf with an empty HOME, on this 8-core machine, with nothing else running beside it. The whole `.ci/run` took 4,492 s (75 minutes) of wall time, just inside the budget of 75 minutes: `make`, the walking bench at tt, took 171 s and `make test` 71 minutes. The runs that the specification's rows start first, the five checkerboards and 32 read paths, leave the project's long runs to the second half, and the CPU has grown with the 0.5 ns step of the power-up deck. Shorter function cycles, which the next step brings, are the way to a shorter run. `make test` with all its children used 561.2 CPU minutes (554.4 user, 6.8 system, from the shell's `times`). A 2-core machine would need about 281 minutes for the same work, over the 120 minutes that CI allows there; it has not been run on 2 cores.

`.ci/run` prints the seconds of every bench at every corner (`scripts/cpu_table.py`). Each figure is the time from signoff writing a run's deck, or a command bench's command line, to the last line of its log, summed over the runs in parentheses. Every ngspice run has one thread. The macro's `signoff run -j 8` keeps eight side by side, and while its first runs go the three drawn blocks run beside them on two more jobs, so a run's seconds are close to its CPU seconds with the machine's memory shared eight to ten ways.

| bench | tt | ss_cold | ff_hot | sf_cold | fs_hot | total |
|---|---|---|---|---|---|---|
| cell_write |  |  |  | 667 (200) |  | 667 |
| checkerboard | 2,135 (1) | 1,991 (1) | 2,208 (1) | 1,987 (1) | 2,079 (1) | 10,400 |
| clock_cycle | 552 (1) | 478 (1) | 456 (1) | 428 (1) | 452 (1) | 2,366 |
| clock_high | 537 (1) | 544 (1) | 514 (1) | 461 (1) | 480 (1) | 2,536 |
| clock_low | 627 (1) | 557 (1) | 561 (1) | 559 (1) | 580 (1) | 2,884 |
| devices | 0 (1) |  |  |  |  | 0 |
| hold_detector | 4 (2) | 4 (2) | 17 (8) | 4 (2) | 4 (2) | 32 |
| level_shifter |  | 550 (200) |  |  |  | 550 |
| power_up | 460 (1) | 151 (1) | 441 (1) | 473 (1) | 447 (1) | 1,972 |
| power_up_shifters |  |  | 298 (200) |  | 317 (200) | 616 |
| read_path | 879 (6) | 1,184 (8) | 811 (6) | 739 (6) | 740 (6) | 4,354 |
| read_snm | 68 (200) | 67 (200) | 69 (200) | 68 (200) | 71 (200) | 343 |
| sense_offset | 505 (200) | 577 (200) | 491 (200) | 506 (200) | 525 (200) | 2,603 |
| shifters |  | 245 (200) |  |  |  | 245 |
| standby |  |  | 16 (1) |  |  | 16 |
| standby_macro |  |  | 235 (6) |  |  | 235 |
| supply_loss |  | 278 (1) | 265 (1) |  |  | 543 |
| walking | 176 (1) |  |  |  |  | 176 |
| yield_model | 424 (1) | 409 (1) | 334 (1) | 371 (1) | 374 (1) | 1,911 |
| total | 6,366 | 7,033 | 6,715 | 6,264 | 6,068 | 32,447 |

signoff starts the runs in the order of the rows that need them, the specification's rows first (Design failures, CI past its wall-time budget). The checkerboard and the three clock benches are about half of the macro's seconds. `power_up` costs about twice what it did, since its maximum step went from 1 to 0.5 ns. The macro's spec check took 4,110 s of wall time and its two circuit faults 148 s.

Runs outside CI while the array was drawn, each the user time of one `signoff sim` command on that step's design or a copy of it, or of ngspice on a deck that signoff wrote, most of them beside other runs:

| run | what | CPU seconds |
|---|---|---|
| `walking`, ss_cold | after the column-select change | 131 |
| `checkerboard`, ss_cold | after the column-select change | 1,971 |
| `power_up_shifters`, fs_hot and ff_hot; `shifters`, ss_cold | after the column-select change, 200 samples each | 321, 284 and 244 |
| `clock_cycle`, ff_hot | the split clock bench | 513 |
| `power_up`, ss_cold | the stop at 1.38 us, then ngspice with every node saved to the stop | 88 and 73 |
| `power_up`, ss_cold and sf_cold | ngspice with a 0.5 ns step | 486 and 459 |
| `checkerboard`, ff_hot and sf_cold | a 0.2 ns maximum step, not kept | 2,305 and 1,996 |
| `read_path`, ss_cold, -40 C | a 0.2 ns maximum step, not kept | about 160 |
| `checkerboard`, sf_cold | ngspice with every node saved from 1,645 ns to the stop | 1,901 |
| `checkerboard`, sf_cold, and `clock_cycle`, fs_hot | with the sense amplifier's wire estimate | 1,982 and 601 |
| the same two | with the sense chain's gate on RDG, not kept | 1,989 and 530 |
| `clock_cycle` and `clock_low`, ss_cold | with the sense amplifier's wire estimate | 493 and 530 |
| `power_up`, ff_hot | ngspice with HOLD and the rails saved | 493 |
| `power_up`, ff_hot | three sizes of the detector's MN2 (Design failures) | 487, 440 and 484 |
| `hold_detector`, every corner | MN2 at 0.3/0.13 um | 30 |

Runs outside CI for the hold detector of commits 4ce0cb9 and ff9d781, on those commits or on decks that signoff wrote with the detector replaced (Design failures, Hold capacitor was not a MOS device), about 46,000 CPU seconds in all, besides a whole CI run of commit 22da76b (575 CPU minutes, Design failures, as above):

| run | what | CPU seconds |
|---|---|---|
| `devices` | the new row, before and after the change | under 1 each |
| `checkerboard`, tt | the detector of 4ce0cb9, run to its end | 1,898 |
| `power_up`, `supply_loss`, `power_up_shifters`, `standby_macro`, `hold_detector` | the detector of 4ce0cb9, every corner of each row | 1,922, 516, 619, 319 and 34 |
| `power_up_shifters`, `standby_macro`, `hold_detector` | the detector of ff9d781 | 824, 398 and 34 |
| ngspice, `power_up` and `supply_loss` decks, and 200 `shifters` decks with and without the planted fault | the detector of ff9d781 | 2,319, 706 and 812 |
| the same six benches but `standby_macro` | attempt 4 of the design failure | about 5,500 |
| ngspice, `power_up` deck to 2.6 us | HOLD from an ideal source, and attempts 1 to 3, about 45 runs | about 10,000 |
| ngspice, `power_up` and `supply_loss` decks to the end | variants around attempts 3 to 5, and three runs with HOLD and the latch saved, about 40 runs | about 18,000 |
| ngspice, one row driver, the control shifters and the detector | early variants, about 90 short runs | about 1,800 |
| ngspice, `hold_detector` decks | current, trip, release and assertion of 14 variants | about 900 |

## Getting started

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Magic, Netgen, KLayout with its Python module, Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off tool that this project is judged by. `.ci/run` installs all of them but signoff and the kit. `make datasheet` also needs matplotlib, which CI does not use.

| command | what it does |
|---|---|
| `make` | netlists the leaf cells, draws the layouts and runs the walking bench at tt through `signoff sim` (about 4 minutes), printing bits correct, wrong selects, access time and read and write energy |
| `make checkerboard` | the checkerboard at tt in the same way, about 35 minutes |
| `make test` | what CI runs: the leaf netlists, the layouts, the unit tests, the rule scripts, `signoff validate` on every configuration, then `signoff run` on the macro, with the driver column, the bitcell and the array run one after another beside it on two more jobs (`SIDE_JOBS`); the macro's output is printed last |
| `make layout` | draws the driver column, the bitcell and the array in Magic into `build/layout/` (`make layout-png` renders `doc/wl_driver_column.png` and `doc/bitcell.png`) |
| `make rules` | runs the project's LU.b and wide-metal scripts on every drawn block |
| `make crossings` | each block's shortest bench at the range crossings, outside CI (`doc/crossings.rst`) |
| `make -j5 timing` | the input setup and hold searches at every corner, outside CI |
| `make datasheet` | writes the datasheet's results table and plots from signoff out folders (`MACRO_OUT`, `COLUMN_OUT`, `CELL_OUT`, `ARRAY_OUT`, and `DATASHEET_RUN` naming the run) |
| `make decoder` | times the decoder path and measures its devices at tt and ss_cold, outside CI |
| `make lock` | compares the locked limits with their source, where that is present |

To run one bench at one corner, use `signoff sim signoff/sokwl.toml BENCH --corner NAME`. The whole-macro decks are written by `benches/make_decks.py` and the timing decks by `benches/make_timing_decks.py`. Edit a generator and run it again, rather than editing a deck; a unit test fails when a committed deck differs from its generator's output.

## Sign-off

`signoff` is the sign-off tool that this project needs. `signoff run signoff/sokwl.toml` judges every row of the specification and the project's own rows on the macro, and `signoff run signoff/wl_driver_column.toml`, `signoff/bitcell.toml` and `signoff/bit_array.toml` the drawn column, cell and array with their DRC, LVS, extraction and their own rows. The last line of each is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, each row with its best figure and the reason.

`signoff/pending` holds five rows. The stretch row `standby_leakage` is printed and gates nothing; it is missed at 1.455 uA against 0.5 uA, and three recorded attempts to lower it (Design failures, Standby stretch) kept none. The project row `power_up_current` is missed at ff_hot, 114.7 uA against 100 uA; three recorded attempts (Design failures, Power-up current past its limit at ff_hot) kept none. It and `power_up_wordline` have no figure at ss_cold, where `power_up` stops with "timestep too small" (Design failures, Sense amplifiers' firing stopped two runs). Two parts of the driver column are not built yet and stand there under keys of their own: its 1.16 um row pitch (`driver_column_pitch`, Design review, R17) and its shifter halves mirrored beyond their devices (`shifter_halves_mirrored`, R18). The macro is therefore not signed off.

## Repository

| path | contents |
|---|---|
| `cells/` | xschem leaf cells and their symbols (`scripts/make_symbol.py` generates the symbols) |
| `spice/` | `wl_driver_column`, `bit_array` (written by `scripts/make_bit_array.py`), `bit_slice`, `control` and the top level `sokwl` |
| `layout/` | the Magic Tcl scripts of the driver column, the bitcell and the array, and their picture scripts |
| `rules/` | the LU.b and wide-metal rule scripts |
| `benches/` | ngspice decks, their generators, the butterfly post-script and the configurations run outside CI (`crossings.toml`, `timing.toml`, `decoder.toml`) |
| `model/` | the yield model: its equations (`bitline.py`), its ngspice runs (`simulate.py`, `decks/`) and the bench's command (`yield_model.py`) |
| `signoff/` | the locked limits, the four configurations (macro, driver column, bitcell, array) and the pending list |
| `doc/` | datasheet with its generated results table and plots, yield model, design review, design failures, layout, rule scripts, range crossings |
| `scripts/` | netlist and symbol helpers, `device_kinds.py`, which the `devices` bench runs to count the elements that are not sg13_lv MOS transistors, `cpu_table.py`, which `.ci/run` uses to print each bench's seconds, and the datasheet's table and plot scripts |
| `tests/` | unit tests, and under `tests/faults/` the planted faults |
