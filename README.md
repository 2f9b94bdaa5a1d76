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

The input latches open only after the wordline of the previous access has fallen (NOR of CLK and the delayed clock CLKD), so you can change A, D and WE right after the hold time. Bring VDDA up first and VDDP second. While VDDP is absent, one hold detector holds every level shifter at its inactive output, and if VDDP is lost during an access it closes the open row (Shifter hold, below).

## Timing

Each corner's timing is in the table below, in ns at the macro pins, with every pin driven through a kit buffer and CLK's edges at VDDP/2. The clock minimums come from the `clock_timing` bench in CI, which reads word 46, writes the opposite of its stored data to word 63 and reads word 63 back at once, and searches down from 8 ns high, 8 ns low or a 16 ns cycle at 50% duty, each in six geometric steps, to the last passing value. The failing value beside it is the first one below that failed. Clock to Q is the read access of `read_path` at the corner's own supplies in the same CI run, the worse of a read of 0 and of 1, to Q at VDDP/2.

| corner | VDDP/VDDA (V), temp | min CLK high (fails at) | min CLK low (fails at) | min cycle (fails at) | clock to Q |
|---|---|---|---|---|---|
| tt | 1.0/1.2, 27 C | 0.30 (0.28) | 2.57 (2.43) | 5.42 (5.19) | 1.19 |
| ss_cold | 0.8/1.08, -40 C | 1.10 (1.03) | 5.48 (5.19) | 10.83 (10.37) | 3.17 |
| ff_hot | 1.32/1.32, 125 C | 0.14 (0.13) | 1.27 (1.20) | 2.59 (2.48) | 0.70 |
| sf_cold | 0.8/1.08, -40 C | 0.84 (0.78) | 3.75 (3.55) | 7.34 (7.03) | 2.23 |
| fs_hot | 1.08/1.08, 125 C | 0.24 (0.23) | 2.18 (2.07) | 6.44 (6.17) | 1.24 |

The wordline of an access falls only after CLK falls, and the bitlines must then be precharged before the next edge, so the low phase needs more time than the high phase at every corner. Below the minimum, the read right after the write returns wrong data or a written cell keeps its old value. The function benches (checkerboard, walking, read_path) run 8 ns high, 8 ns low and a 16 ns cycle, 46% above the longest minimum low time and 48% above the longest minimum cycle, both at ss_cold. The project rows `min_clock_high`, `min_clock_low` and `min_cycle` hold every corner to 6.4, 6.4 and 12.8 ns, which keeps that margin at 25% or more.

Setup and hold come from `make -j5 timing`, outside CI. For each pin group the search moves only that group, one trial a step, over 4 to -1 ns of setup or 2 to -3 ns of hold in seven halvings, so each figure is the last passing value and lies within 0.04 ns of the first failing one. The row search moves A2 and the column search A0; A[5:3] and A1 were not searched. D[3:0] move together. Every word of bit slice 0 is checked at the end of each trial, so a write taken early or late also fails.

| corner | setup A2 | setup A0 | setup D | setup WE | hold A2 | hold A0 | hold D | hold WE |
|---|---|---|---|---|---|---|---|---|
| tt | 0.12 | 0.20 | 0.07 | 0.07 | 0.03 | 0.02 | 0.07 | 0.07 |
| ss_cold | 0.33 | 0.38 | 0.30 | 0.26 | 0.08 | 0.07 | 0.08 | 0.08 |
| ff_hot | 0.11 | 0.15 | 0.04 | 0.04 | 0.03 | 0.03 | 0.03 | 0.03 |
| sf_cold | 0.27 | 0.29 | 0.23 | 0.24 | 0.15 | 0.13 | 0.15 | 0.11 |
| fs_hot | 0.11 | 0.28 | 0.04 | 0.04 | 0.03 | 0.02 | 0.03 | 0.03 |

The function benches change their inputs 1 ns after each rising edge, well beyond every hold time, and 15 ns before the next edge.

## Results

The figures below are those of `signoff run signoff/sokwl.toml` in the CI run of `.ci/run` on a fresh clone at commit 368c425 (its table is `build/signoff/sokwl/spec/table.md`). Every macro bench simulates the driver column from its layout, extracted with capacitance only, and every other block from its schematic with estimated wire loads. Since then the bitcell and the array are drawn and simulated from their extraction (Bitcell and array layout), which that run did not cover. Only `model_agreement` comes from the yield model. Every other value of that run, 500 in all, is equal digit for digit to the one of the CI run on commit c366533, before the decks' measurements were written as loops. signoff reports each row as met "on the schematic", because every cell but the column is simulated from its netlist. Each bench gives the same figure when you run it alone with `signoff sim signoff/sokwl.toml BENCH --corner NAME`.

| row | limit | worst figure | at |
|---|---|---|---|
| function_tt | 256 bits read back | 256 | tt |
| function | 256 bits at every corner, extracted column | 256 at every corner | every corner |
| read_access | at most 6 ns | 3.174 ns | ss_cold, -40 C |
| bitline_split | at least 100 mV | 574.2 mV | sf_cold, 0.8/1.08 V |
| sa_offset | within 45 mV, 3 sigma of 200 | 31.5 mV | tt |
| ls_flip | every one of 200 samples flips | 200 of 200 | ss_cold, 0.8/1.32 V |
| ls_wl_rise | at most 1.2 ns, mean plus 3 sigma of 200 | 0.511 ns | ss_cold, 0.8/1.32 V |
| read_snm | at least 50 mV, mean minus 3 sigma of 200 | 84.6 mV | ff_hot, VDDA 1.08 V |
| read_energy | at most 4 pJ | 1.353 pJ | tt |
| write_energy | at most 4 pJ | 1.452 pJ | tt |
| standby_leakage (stretch) | at most 0.5 uA | 1.457 uA, missed | ff_hot |
| model_agreement | model split within 15% of the transistors' | +2.55% | ff_hot |

The project's own rows come from the design review.

| row | limit | worst figure | at |
|---|---|---|---|
| preset_checkerboard, preset_read_path | every cell holds its preset before the first write | 256 of 256, 64 of 64 | every corner |
| selects_checkerboard | no wrong wordline or column select | 0 | every corner |
| walking_bits, walking_selects | 16 bits, no wrong select | 16, 0 | tt |
| q_hold_on_write | Q moves at most 80 mV during a write | 0.0002 mV | ff_hot |
| power_up_current | at most 100 uA, 10 ns average | 27.6 uA | ff_hot |
| power_up_wordline | at most 200 mV | 148.9 mV | fs_hot |
| standby_macro | at most 6.0 uA, both rails | 5.00 uA | ff_hot |
| shifters_flip | every one of 200 samples flips | 200 of 200 | ss_cold, 0.8/1.32 V |
| min_clock_high, min_clock_low, min_cycle | at most 6.4, 6.4, 12.8 ns | 1.10, 5.48, 10.83 ns | ss_cold |

The whole macro at each corner, from the same run:

| corner | checkerboard bits, presets, wrong selects | clock to Q (ns) | smallest split (mV) | sa_offset, 3 sigma (mV) | read SNM, mean minus 3 sigma (mV) | read, write energy (pJ) | power-up current (uA), wordline (mV) |
|---|---|---|---|---|---|---|---|
| tt | 256, 256, 0 | 1.188 | 660.7 | 31.5 | 156.4 | 1.353, 1.452 | 24.5, 105.9 |
| ss_cold | 256, 256, 0 | 3.174 | 642.7 | 30.4 | 200.2 | 1.009, 1.083 | 26.3, 95.0 |
| ff_hot | 256, 256, 0 | 0.700 | 585.3 | 29.8 | 84.6 | 2.232, 2.422 | 27.6, 148.2 |
| sf_cold | 256, 256, 0 | 2.226 | 574.2 | 30.9 | 199.0 | 1.022, 1.141 | 26.6, 101.5 |
| fs_hot | 256, 256, 0 | 1.238 | 698.9 | 30.0 | 91.4 | 1.282, 1.398 | 14.7, 148.9 |

Clock to Q is read_path's at the corner's own supplies, the split is the smallest over the supply grid of `bitline_split`, and the energies are the checkerboard's average per access, both rails, which the specification holds only at tt. The offset is taken at 250 and 400 mV below VDDA, the common modes that read_path shows at sense enable, and the worse of the two counts.

read_access with the extracted column against the schematic column, at ss_cold with 0.8/1.08 V:

| temperature | extracted column (CI) | schematic column | difference |
|---|---|---|---|
| -40 C | 3.1741 ns | 3.1736 ns | +0.0005 ns |
| 125 C | 2.4767 ns | 2.4724 ns | +0.0043 ns |

The schematic figures come from `signoff sim signoff/sokwl.toml read_path --corner ss_cold --at temp=-40,125 --schematic` on the same sources. The wordline of the extracted column rises about 0.02 ns later than on the schematic at ss_cold with 0.8/1.32 V (`doc/layout.rst`), and the sense enable comes from a replica of the row driver that is not part of the column, so the access moves by less than that.

With CE low and the clock stopped, the whole macro draws 2.86 uA from VDDA and 2.13 uA from VDDP at ff_hot (`standby_macro`), against 1.46 uA for the 256 bitcells alone (`standby`). The limit of 6.0 uA follows from the array's share of the macro's transistor width, 333 of 1,379 um, so a static path of the 2.9 uA that one of the old shifter holds drew would show. In the power-up run VDDA ramps over 2 us with VDDP at 0 V, and then VDDP ramps. The current is averaged over 10 ns windows, because its largest single sample, a sub-nanosecond charge of about 50 fC when the column decoder first wakes, depends on the time step (`doc/failures.rst`).

## Yield model

The `yield_model` bench runs `model/yield_model.py` once at each corner. It simulates one read of the macro from one clock edge at the corner's own supplies and at the four corners of the legal supply range, and a DC sweep and a ramp of one column. It integrates C(V) dV/dt = -I(V_WL(t), V) over that read's own wordline from the precharge release to sense enable, and compares the split with the transistors' split of the same read. 30 mismatch samples each of the cell current, the sense offset and the wordline driver's delay give the random terms of the read margin, which it fits over VDDP and VDDA. The equations, runs and limits are in `doc/yield_model.rst`. The figures come from the model in the CI run on commit 368c425:

| corner | transistors (mV) | model (mV) | error | worst margin over the legal range | log10 failure per bit there |
|---|---|---|---|---|---|
| tt | 725.54 | 716.97 | -1.18% | 24.2 sigma | -129.1 |
| ss_cold | 648.03 | 649.34 | +0.20% | 16.1 sigma | -57.6 |
| ff_hot | 722.01 | 740.41 | +2.55% | 31.3 sigma | -214.6 |
| sf_cold | 579.21 | 575.82 | -0.59% | 17.6 sigma | -68.9 |
| fs_hot | 695.79 | 700.07 | +0.61% | 23.7 sigma | -123.6 |

The worst pair is VDDP 0.8 V with VDDA 1.32 V at every corner. The cell current's spread is the largest random term. The split at sense enable, about 580 to 740 mV, is far above the sense offset, so sense enable could come earlier and still leave a wide margin. `tests/test_yield_model.py` checks the equations against known answers (I t / C for a constant current, a leak on the high side, a late wordline, a ramp's capacitance, a margin of 3 sigma either sign), the choice of the worst in both orders, and that a missing, garbled or wrongly shaped simulation output fails.

## Shifter hold

Each level shifter and each row driver has a 1.0/0.13 um NMOS from OUT, its active-going output, to VSS, gated by one HOLD line, and an equal NMOS on OUTB with its gate at VSS, so the two halves carry the same load. At VDDA 1.32 V the hold sinks 20 times the current of the latch PMOS at sf_cold, so it resets a latched shifter. Each row driver also has a 2.0/0.13 um clamp from WL to VSS on HOLD. One detector in the control block (`cells/hold_detector.sch`) drives HOLD: a 0.15/20 um PMOS with its gate on VDDP against an NMOS on VDDP, then two inverters on VDDA with a weak feedback PMOS. Its PMOS sees VDDA - VDDP, so its current cannot be zero at every legal pair, and the project row `hold_current` bounds it. A 1.0 pF MIM capacitor from HOLD to VDDA keeps HOLD near VDDA early in a VDDA ramp, while VDDA is still below the threshold at which the detector conducts. The read column selects and the sense chain's read shifter are driven from OUT, whose fall through the shifter's NMOS ends a select at once, so a select breaks before the next one makes; an equal inverter on OUTB keeps the halves' loads matched, so HOLD still sets each shifter at power-up (Design failures, A column's deselect overlapped the next select at ss_cold).

Every figure below comes from `signoff sim signoff/sokwl.toml BENCH --corner NAME` on this design, outside CI, with the extracted driver column in the macro benches and schematics elsewhere. CPU is the user time of each command.

| row | limit | figure | at | CPU s |
|---|---|---|---|---|
| hold_current | at most 50 nA | 43.0 nA; 10.9 to 43.0 over the grid | ff_hot, 0.8/1.32 V | 9 |
| hold_release | at most 700 mV | 627 mV | ss_cold, VDDA 1.32 V | 96, every corner |
| power_up_shifters | every output inactive from half of VDDA on, 200 samples | 200 of 200 at each; highest output 10.6 mV | fs_hot, ff_hot | 339, 300 |
| power_up_wordline | at most 200 mV | 98.4 mV (21.3 to 118.4 at the other corners) | ff_hot | 217 to 241 a corner |
| power_up_current | at most 100 uA, 10 ns average | 85.4 uA (37.8 to 56.0 at the other corners) | ff_hot | same runs |
| supply_loss_wordline | at most 50 ns | 45.9 ns, 31.9 ns | ss_cold, ff_hot | 236, 234 |
| supply_loss_cells | 256 cells intact | 256, 256 | ss_cold, ff_hot | same runs |
| standby_macro | at most 6.0 uA, both rails | 4.966 uA; 3.918 to 4.966 over the grid | ff_hot, 1.32/1.32 V | 250 |

The detector's trip and release (VDDP falling and rising over 10 us) and its assertion time (VDDP falling to 0 V in 10 ns, from the start of the fall to HOLD at 90% of VDDA) at each corner's own supplies:

| corner | trip (mV) | release (mV) | assertion (ns) | current, VDDP up (nA) |
|---|---|---|---|---|
| tt | 371 | 499 | 40.4 | 0.19 |
| ss_cold | 446 | 602 | 50.1 | 0.013 |
| ff_hot | 241 | 358 | 35.7 | 13.7 |
| sf_cold | 443 | 576 | 41.0 | 0.12 |
| fs_hot | 232 | 361 | 49.5 | 1.71 |

In the supply-loss bench VDDP falls to 0 V in 10 ns, 3 ns into a read and again into a write of the whole macro, stays at 0 V for 100 ns and returns over 50 ns with CLK low, and the 256 storage nodes are probed 50 ns later. The wordline limit of 50 ns bounds how long an open row draws read current from the precharged bitlines after VDDP is gone; at ss_cold it holds with 4 ns to spare, most of it the detector's assertion through the capacitor. The power-up bench of the shifters checks from half of VDDA on, because below that the detector's PMOS does not yet conduct and the control shifters' outputs drift with leakage, up to 291 mV at fs_hot while VDDA is still under half its value. The wordlines do not, because the capacitor holds HOLD up and the clamp holds them (`doc/failures.rst`, Wordline rose early in the power-up ramp).

The change cost the read path a little. `read_path` at ss_cold, -40 C, reads in 3.245 ns against 3.174 ns before, with the smallest split of its supply grid at 644.6 mV, and SAE_B now rises 103 ps before SAE falls at the end of a read and falls 108 ps after SAE rises at its start (`doc/failures.rst`, SAE fell before SAE_B rose). The control shifters' slowest flip in `shifters` (200 samples, ss_cold, VDDA 1.32 V, every sample flipping) is 1.068 ns, the precharge shifter's, against 0.984 ns before, and the column selects flip in 0.556 ns at most. `walking` at tt read 16 of 16 bits with no wrong select (read 1.346 pJ, write 1.503 pJ). The yield model still runs at tt and agrees with the transistors within -0.31%. These runs (read_path, shifters, walking, yield_model) took 394, 293, 155 and 270 CPU s. The new rows add about 1,400 CPU s to a whole `signoff run` of the macro: 640 for the 400 power-up samples, 470 for the two supply-loss runs, 210 for the five more supply pairs of `standby_macro` and about 60 for the detector.

## Driver column layout

The 16 row drivers are drawn by a short Magic Tcl script, `layout/wl_driver_column.tcl`, at the bitcell's planned row pitch of 1.8 um. In each row the two halves of the level shifter (MP1 and MP2) are mirror images about the VDDA tie between them, every well and substrate area has its own tie, and the ports P0, P1, HOLD, VDDP, VDDA, VSS and WL are labelled on metal. The hold MNH and its twin MNHB sit side by side at the array edge of each row, mirrored about a VSS tie, with HOLD on Metal3 over their gates and the wordline clamp MNWH beyond them. `doc/layout.rst` describes the floorplan and `doc/rules.rst` the rule scripts.

![driver column](doc/wl_driver_column.png)

| figure | value | from |
|---|---|---|
| size | 32.93 um by 30.08 um, 990.53 um2 | `signoff run signoff/wl_driver_column.toml`, outside CI |
| DRC | 0 errors in the kit's KLayout deck; density and antenna rules not run | same |
| LVS | 224 devices and 28 ports match the schematic | same |
| wiring capacitance | 251.8 fF in all, capacitance only | same |
| LU.b, N+ to substrate tie | 0 violations, worst distance 4.5 um against 20 um | `make rules`, outside CI |
| wide-metal spacing | 0 violations; the widest line is 0.30 um, so no wide-metal rule applies | `make rules`, outside CI |
| column_wl_rise, extracted column | 0.550 ns mean plus 3 sigma of 200 samples, every sample flipping, against 1.2 ns | `signoff run signoff/wl_driver_column.toml`, outside CI, ss_cold, VDDA 1.32 V |

In the macro's configuration the column has a layout key, so every macro bench simulates its extraction in place of the schematic, and the estimated wire loads that the schematic column carried are gone. In the CI run above the bitcells of the column's own bench were simulated from their schematic; they are now the drawn cell's extraction (Bitcell and array layout).

## Bitcell and array layout

The 6T cell is drawn by `layout/bitcell.tcl`, dense under the kit's logic rules, at a pitch of 3.27 um along the wordline by 1.16 um along the bitline. The array, `layout/bit_array.tcl`, tiles it 16 x 16 with rows and columns mirrored in pairs, between two tie rows that tie the substrate (VSS) and the well and join the VDDA and VSSA lines. The cells' NMOS sources are their own net, VSSA, apart from the substrate. The wordline runs in Metal2 at the middle of each row, at y = 1.16 (r + 1.5) um from the array's lower edge, and leaves the left edge there. The driver column is still drawn at the 1.8 um pitch of the plan, so it cannot yet abut the array (Design review, R17); it is to be redrawn at 1.16 um. `doc/layout.rst` describes the cell, the array, the lone cell's tie rows and every port.

![bitcell](doc/bitcell.png)

| figure | value | from |
|---|---|---|
| cell pitch, array size | 3.27 um by 1.16 um; 52.32 um by 20.88 um with the tie rows | `layout/bitcell.tcl`, `layout/bit_array.tcl` |
| DRC | 0 errors in the kit's KLayout deck, cell and array; density and antenna rules not run | `signoff run signoff/bitcell.toml`, `signoff run signoff/bit_array.toml` |
| LVS | cell: 6 devices, 6 ports; array: 1,536 devices, 51 ports | same |
| LU.b, wide-metal spacing | 0 violations; worst N+ to tie distance 9.6 um in the array | `make rules` |
| cell_read_snm, extracted cell | 81.0 mV at ff_hot, mean minus 3 sigma of 200 samples at VDDA 1.08 V, against 50 mV (84.6 mV on the schematic before the drawing) | `signoff run signoff/bitcell.toml` |
| cell_write, cell_write_time | every one of 200 samples writes 0 and then 1; 0.085 ns mean plus 3 sigma from the wordline at half VDDA to Q crossing QB, against 0.42 ns; sf_cold, 0.8/1.32 V | `signoff sim` of the `cell_write` bench with 200 samples on the extracted cell, while the rows sat in the cell's configuration |
| array_standby_leakage (stretch) | 1.276 uA at ff_hot (0.838 uA from VDDA, 0.438 uA from the bitlines), missed against 0.5 uA | `signoff run signoff/bit_array.toml` |
| array_hold | 256 of 256 cells keep their checkerboard at tt, ss_cold and ff_hot | same |

Every bench that holds a lone bitcell now simulates its extraction: the macro's configuration, the driver column's and the cell's own give the bitcell its layout key. The figures in Results above come from the CI run on commit 368c425, before the cell was drawn. The `cell_write` rows sit in `signoff/sokwl.toml`, because the column periphery that drives the write is not drawn, and a row of a configuration of kind analog must hold on drawn blocks only.

### The macro on the extracted array

The macro now instantiates the extracted array (`spice/sokwl.spice`, VSSA tied to VSS inside the macro), and each bit slice holds only the periphery of its four columns, with BL and BLB ports. The bitlines carry the array's own wire; the column mux keeps its estimate of 5 um of stub. `read_path`, `clock_timing` and `input_timing` now simulate the whole macro (Simulation cost). Every deck reaches a cell of the array through the extracted netlist's flat names (xsokwl.xarray.xr0c0_q), which one helper in each generator writes (`cell_node`), so the whole-macro decks need the array's layout and reach no cell with `--schematic`. The figures below are from `signoff sim` runs outside CI on this branch, each alone on the machine.

| run | before: schematic array, reduced read path | after: extracted array | CPU seconds, before and after |
|---|---|---|---|
| read_path, ss_cold, -40 C, 0.8/1.08 V | access 3.174 ns, split 650.0 mV | access 3.155 ns, split 453.1 mV | 49 and 125 (one run) |
| read_path, ss_cold, -40 C, smallest split over the supply grid | 642.7 mV at 1.08/1.08 V | 366.9 mV at 0.8/1.32 V | 388 and 900 (seven runs) |
| bitline capacitance, tt | 8.55 fF (plan's estimate) | 10.96 fF | |
| walking, tt | 16 bits, no wrong select (CI run) | 16 bits, 1 wrong select; access 1.176 ns, read 1.466 pJ, write 1.607 pJ | 151 (CI) and 179 |
| walking, ss_cold and ff_hot | not run in CI | 16 bits each; 0 and 6 wrong selects | 151 and 170 |
| read_snm, ff_hot, 200 samples | 84.6 mV (CI run) | 81.0 mV | 94 (CI) and 160 |
| yield_model, tt | split 725.5 mV, model -1.18% (CI run) | split 574.4 mV, model -9.33% | 223 (CI) and 423 |
| yield_model, ss_cold | split 648.0 mV, model +0.20% (CI run) | split 498.0 mV, model -10.45% | 241 (CI) and 403 |
| clock_timing, tt | min high 0.30, low 2.57, cycle 5.42 ns (CI run) | min high 0.30, low 2.07, cycle 5.42 ns | 444 (CI) and 1,447 |
| column_wl_rise, ss_cold, VDDA 1.32 V, 200 samples | 0.511 ns, schematic bitcells on the wordline (CI run) | 0.539 ns, extracted bitcells | 599 (CI) and 430 |

The split falls by about 30% because the extracted bitline carries 28% more capacitance than the plan's estimate and the schematic cells carried less wire still (1.8 um a cell); it stays far above 100 mV. The one wrong select of `walking` is the sum of 15 idle wordlines, each lifted 8 mV when the precharge restores the bitlines through their coupling to the wordlines (Design failures). The yield model's cell current and bitline capacitance still come from a column of 16 lone cells, not from the array, and its error moved by about 10 points at both corners run; it stays inside the limit of 15%. A column cut from the drawn array in that deck is the likely remedy, and was not tried.

## Verification beyond the rows

Three planted faults are patches under `tests/faults/` that signoff applies to a copy of the project. Each must turn a passing item into a failing one, and each does in the CI run on commit 368c425.

| fault | slip | caught by |
|---|---|---|
| `shifter_pulldowns_narrow` | the control shifter's input pair entered as 0.16 um in place of 1.6 um | `shifters_flip`: at ss_cold with VDDA 1.32 V no sample flips |
| `cell_pulldowns_weak` | the cell pull-downs entered at the pull-ups' size, 0.15/0.25 um in place of 0.3/0.13 um | `read_snm`: -0.40 mV at fs_hot, mean minus 3 sigma; the yield model's read current at ff_hot falls from 74.1 to 19.2 uA on a patched copy (`doc/yield_model.rst`) |
| `predecode_lines_too_wide` | the column's predecode lines widened to 0.43 um at their 0.65 um pitch | the wide-metal script (`make rules`): M2.e, 0.22 um against 0.24 um |
| `vssa_contact_missing` | the contact on the pull-downs' shared VSSA source left out of the bitcell | LVS of the array (`signoff run signoff/bit_array.toml`) |

The whole-macro decks write their measurements as loops in their `.control` blocks over short tables of accesses, so the checkerboard deck reads in 510 lines where it had 5,639. The walking bench at tt gave the same 323 measurement lines and the same Newton iteration count before and after the change (`signoff sim signoff/sokwl.toml walking --corner tt`, 168 and 177 s user), and the CI run gave every row's value unchanged.

`read_path`, the largest share of the whole-macro runs, used to simulate bit slice 0 with the other three slices replaced by their transistor loads on the shared lines, at about a third of the whole macro's CPU. It now holds the whole extracted array and every bit slice, the whole macro, because the loads it saved were mostly the 192 cells of the other slices. `clock_timing` and `input_timing` do the same. The table above comes from the reduced form.

| corner | access, one slice (ns) | access, every slice (ns) | split, one slice (mV) | split, every slice (mV) |
|---|---|---|---|---|
| tt | 1.188 | 1.189 | 756.7 | 752.5 |
| ss_cold | 3.174 | 3.199 | 713.4 | 712.3 |
| ff_hot | 0.696 | 0.695 | 743.9 | 753.0 |
| sf_cold | 2.231 | 2.230 | 603.2 | 601.0 |
| fs_hot | 1.247 | 1.249 | 727.4 | 730.8 |

`make crossings` took each block's shortest bench to slow transistors at -40 C with the lowest supplies, fast transistors at 125 C with VDDP 0.8 V and VDDA 1.08 V, and each process corner against the opposite passives. No block stopped working or missed a row there (`doc/crossings.rst`). The review of the plan and of the first cut, with the run that covers each finding, is in `doc/design_review.rst`, and each failure met on the way, with its cause and fix, in `doc/failures.rst`.

## Simulation cost

All figures in this section come from one run of `.ci/run` on a fresh clone of commit 368c425 with an empty HOME, on this 8-core machine with nothing else running. The whole `.ci/run` took 3,238 s (54 minutes) of wall time, against a budget of 75 minutes, and `make test` with all its children used 379.1 CPU minutes (373.5 user, 5.7 system, from the shell's `times`). A 2-core machine would need about 190 minutes for the same work, which is over the 120 minutes that CI allows there. It has not been run on 2 cores.

`.ci/run` prints the seconds of every bench at every corner (`scripts/cpu_table.py`). Each figure is the time from signoff writing a run's deck, or a command bench's command line, to the last line of its log, summed over the runs in parentheses. Every ngspice run has one thread, and `signoff run -j 8` keeps eight of them side by side, so a run's seconds are close to its CPU seconds with the machine's memory shared eight ways.

| bench | tt | ss_cold | ff_hot | sf_cold | fs_hot | total |
|---|---|---|---|---|---|---|
| checkerboard | 1,951 (1) | 1,812 (1) | 2,005 (1) | 1,860 (1) | 1,873 (1) | 9,501 |
| clock_timing | 444 (1) | 618 (1) | 510 (1) | 473 (1) | 549 (1) | 2,595 |
| level_shifter | | 460 (200) | | | | 460 |
| power_up | 231 (1) | 241 (1) | 221 (1) | 241 (1) | 225 (1) | 1,160 |
| read_path | 385 (7) | 535 (9) | 404 (7) | 385 (7) | 361 (7) | 2,070 |
| read_snm | 92 (200) | 88 (200) | 94 (200) | 90 (200) | 95 (200) | 459 |
| sense_offset | 549 (200) | 702 (200) | 580 (200) | 608 (200) | 558 (200) | 2,997 |
| shifters | | 233 (200) | | | | 233 |
| standby | | | 18 (1) | | | 18 |
| standby_macro | | | 37 (1) | | | 37 |
| walking | 151 (1) | | | | | 151 |
| yield_model | 223 (1) | 241 (1) | 205 (1) | 206 (1) | 209 (1) | 1,084 |
| total | 4,026 | 4,930 | 4,075 | 3,864 | 3,871 | 20,765 |

The driver column's own configuration adds 599 s (200 samples of `level_shifter` at ss_cold), and its DRC, LVS and extraction about 8 s. The spec check of the macro took 2,902 s of wall time and its two circuit faults 211 s. Each `yield_model` run makes 67 ngspice runs of its own (69 at tt): four reads of the macro (five at tt), two column runs (three at tt), one run of 30 cells, and 30 each of the sense offset and the wordline driver.

The checkerboard is nearly half of the CPU and the longest single run. Under this load it took 1,812 to 2,005 s at the five corners, and its limit in `signoff/sokwl.toml` is 60 minutes, 80% above the longest. Each checkerboard runs 128 accesses of the whole macro with KLU and a 0.1 ns maximum step, 99,328 to 110,475 Newton iterations and 25,149 to 33,224 timepoints, the same counts as before its measurements became loops, and ngspice's own analysis time (1,802 to 1,994 s) is within 1% of the seconds above. `clock_timing` runs 22 short transients of bit slice 0 at each corner and is allowed 45 minutes.

Drawing the cell and the array adds to CI the following, from the runs above and from whole runs of the two new configurations on this machine (`signoff run -j 2`, 357 s and 24 s of wall time). They have not been tried in a whole `.ci/run`.

| item | CPU seconds added | from |
|---|---|---|
| `signoff run signoff/bitcell.toml` | 664 (1,000 runs of read_snm, DRC, LVS) | its whole run |
| `signoff run signoff/bit_array.toml` | 43 | its whole run |
| `cell_write` in the macro, 200 samples at sf_cold | about 700 | the same bench in the cell's configuration |
| read_path, 37 runs holding the whole array | about 2,700 (125 against 49 s a run) | ss_cold, -40 C |
| clock_timing, 5 corners | about 5,900 (3.3 times the 2,595 s of CI) | tt |
| yield_model, 5 corners | about 900 | tt and ss_cold |
| total | about 10,900, or 180 CPU minutes | |

With the 379 CPU minutes of the last CI run this comes to about 560 CPU minutes, which at the last run's use of the eight cores would take about 80 minutes of wall time, over the budget of 75. The savings within reach are the read_path runs that repeat each other (7 of 37, now about 900 s), fewer or narrower steps in the three clock searches of `clock_timing`, and a shorter `cell_write` with fewer wordline-load cells.

Runs outside CI while the model, its fault, the datasheet and the standby attempts were built took the following, user time from the shell's `time` unless stated. The model's decks were first tried by hand with ngspice at tt (a few runs of 10 to 17 s each, not timed one by one).

| run | what | CPU seconds |
|---|---|---|
| `signoff sim signoff/sokwl.toml yield_model` | tt and ss_cold | 299 and 243 |
| the same on a copy with `cell_pulldowns_weak` | ff_hot | 255 |
| `signoff sim signoff/sokwl.toml read_snm --samples 200 --at vdda=1.08` on patched copies | ff_hot, three forms of the cell fault | about 135 each |
| `signoff sim signoff/sokwl.toml walking` | tt, before and after the measurement loops | 168 and 177 |
| `signoff sim benches/decoder.toml decoder_path` | tt, ss_cold, ss_cold at VDDA 1.32 V, and four runs of an earlier form of the deck | 15, 14, 11; 7 to 8 each |
| standby attempts on copies of the design | 17 runs of `standby`, `read_snm` and `read_path` forms at ff_hot, fs_hot and ss_cold | about 1,520 in all |

Some read_path runs still repeat each other, because signoff runs each locked row at its own conditions. At ss_cold the runs for `read_access` at -40 C, for `bitline_split` at 0.8/1.08 V and for the project rows at the corner's own supplies are the same simulation, and at every corner the grid point 1.32/1.08 V repeats 1.32/1.32 V, since the bench raises VDDA to VDDP there. These are 7 of the 37 read_path runs, about 400 s. Giving the project rows the supply grid of `bitline_split` would remove the five runs at each corner's own supplies, and is left for a later change.

## Getting started

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Magic, Netgen, KLayout with its Python module, Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off tool that this project is judged by. `.ci/run` installs all of them but signoff and the kit. `make datasheet` also needs matplotlib, which CI does not use.

| command | what it does |
|---|---|
| `make` | netlists the leaf cells, draws the layouts and runs the walking bench at tt through `signoff sim` (about 3 minutes), printing bits correct, wrong selects, access time and read and write energy |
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

In the CI run above, both `signoff run signoff/wl_driver_column.toml` and `signoff run signoff/sokwl.toml` ended in SIGNOFF PASS. `signoff/pending` holds only the stretch row `standby_leakage`, which is printed and gates nothing. It is missed at 1.457 uA against 0.5 uA, and three recorded attempts to lower it (Design failures, Standby stretch) kept none.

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
| `scripts/` | netlist and symbol helpers, `cpu_table.py`, which `.ci/run` uses to print each bench's seconds, and the datasheet's table and plot scripts |
| `tests/` | unit tests, and under `tests/faults/` the planted faults |
