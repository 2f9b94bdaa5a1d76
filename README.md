# sokwl

sokwl is a 64-word by 4-bit synchronous SRAM macro for the IHP SG13G2 process, made for a low-voltage microcontroller. Its periphery runs from the logic rail VDDP (0.8 to 1.32 V) and its bitcell array from the array rail VDDA (1.08 to 1.32 V), so reads and writes keep working when the logic rail is scaled down. VDDP must never exceed VDDA. Every device is an sg13_lv MOS transistor. The leaf cells are xschem schematics in `cells/`, and the levels above them are SPICE subcircuits in `spice/`.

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

The input latches open only after the wordline of the previous access has fallen (NOR of CLK and the delayed clock CLKD), so you can change A, D and WE right after the hold time. Bring VDDA up first and VDDP second. While VDDP is still at 0 V, every level shifter holds its output inactive.

## Results

Every figure below comes from the schematic: the driver column is not drawn yet, and the yield model is not built, so no figure comes from an extracted layout or a model. The figures are those of `signoff run signoff/sokwl.toml` in CI (its table is `build/signoff/sokwl/spec/table.md`), and each bench gives the same figure when you run it alone with `signoff sim signoff/sokwl.toml BENCH --corner NAME`. Where a row has no figure at some corner, the table gives the figures of the corners whose runs finished, read from those runs' logs.

| row | limit | figure | at |
|---|---|---|---|
| function_tt | 256 bits read back at tt | 256 | tt |
| function | 256 bits at every corner, extracted driver column | 256 at tt and sf_cold, none at ss_cold, ff_hot, fs_hot | pending |
| read_access | at most 6 ns | 3.18 ns | ss_cold, -40 C |
| bitline_split | at least 100 mV | 521 mV | ss_cold, 0.8/1.32 V |
| sa_offset | at most 45 mV, 3 sigma of 200 | 32.4 mV | sf_cold |
| ls_flip | every one of 200 samples flips | 200 of 200 | ss_cold, 0.8/1.32 V |
| ls_wl_rise | at most 1.2 ns, mean plus 3 sigma of 200 | 0.515 ns | ss_cold, 0.8/1.32 V |
| read_snm | at least 50 mV, mean minus 3 sigma of 200 | 84.6 mV | ff_hot, VDDA 1.08 V |
| read_energy | at most 4 pJ | 1.48 pJ | tt |
| write_energy | at most 4 pJ | 1.53 pJ | tt |
| standby_leakage (stretch) | at most 0.5 uA | 1.457 uA, missed | ff_hot |
| model_agreement | within 15% | not built | |

The project adds rows of its own from the design review.

| row | limit | figure | at |
|---|---|---|---|
| q_hold_on_write | Q moves at most 80 mV during a write | below 0.001 mV | every corner |
| preset_read_path | 256 cells hold their preset before the first write | 256 | every corner |
| preset_checkerboard | as above, checkerboard | 256 at tt and sf_cold | no figure at three corners |
| selects_checkerboard | no wrong wordline or column select | 0 at tt and sf_cold | no figure at three corners |
| walking_bits, walking_selects | 16 bits, no wrong select | 16, 0 | tt |
| power_up_current | at most 100 uA | 25.6 uA | ff_hot, no figure at sf_cold |
| power_up_wordline | at most 200 mV | 135.7 mV | ff_hot, no figure at sf_cold |

Rows that are not met stand in `signoff/pending` with their reason. The main ones are listed here.

| row | state |
|---|---|
| function | The checkerboard reads 256 of 256 bits at tt and sf_cold. At ss_cold, ff_hot and fs_hot ngspice stops with "timestep too small" at the clock gate's output, so there is no figure (see `doc/failures.rst`). The row also needs the extracted driver column. |
| read_access | Met on the schematic, and held open until the driver column is drawn and extracted. |
| model_agreement | The yield model is not built yet. |
| standby_leakage | A stretch row, missed. With sg13_lv devices the 256 off pull-downs alone leak about 0.51 uA at ff_hot. |
| power_up_current, power_up_wordline | No figure at sf_cold, where the run stops with "timestep too small" while VDDP is at 0 V. |

## Getting started

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Python 3 with numpy and pytest, and `signoff`, the sign-off tool that this project is judged by.

| command | what it does |
|---|---|
| `make` | netlists the leaf cells and runs the checkerboard at tt through `signoff sim`, printing bits correct, access time and energy |
| `make test` | what CI runs: the leaf netlists, the unit tests, `signoff validate` and `signoff run signoff/sokwl.toml` (two cores left idle on a machine with more than four) |
| `make lock` | compares the locked limits with their source, where that is present |

To run one bench at one corner, use `signoff sim signoff/sokwl.toml BENCH --corner NAME`. The whole-macro decks (checkerboard, read_path, walking, standby, power_up) are written by `benches/make_decks.py`. Edit the generator and run it again, rather than editing a deck.

## Sign-off

`signoff run signoff/sokwl.toml` judges every row of the specification and the project's own rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, each row with its best figure and the reason. The current verdict is SIGNOFF OPEN.

The pending list also names the parts that are not built yet: the drawn driver column with its DRC, LVS and extraction, the yield model, the planted faults, the two rule scripts, the decoder analysis for the datasheet and the runs at the range crossings.

## Simulation cost

The checkerboard dominates. At tt it took 29.8 CPU minutes on this machine with other runs beside it (`signoff sim signoff/sokwl.toml checkerboard --corner tt`). ngspice's `rusage` gave 85,261 Newton iterations in all, 84,933 of them in the transient, which is about 664 per access over 128 accesses, and 18,342 timepoints. In CI, with eight runs side by side on eight cores, the same run took 59.7 minutes (3583 s of analysis time) against the bench's 60-minute limit, so `make test` now leaves two cores idle on a machine with more than four. That change came after the CI run below and has not been through a whole run yet. The deck runs one transient and asks for a 1 ns step, so the timestep grows between edges.

The whole `.ci/run` took 86 minutes of wall time on this machine (8 cores, all of them used by `signoff run`), far over the 30 minutes that CI aims at. `signoff run` holds the checkerboard at all five corners, because the row function applies at every corner, so by the tt run a 2-core machine would need about 150 CPU minutes for the checkerboards alone, before read_path over its supply grid and the 200-sample runs, which is well over 100 minutes. The checkerboard is what would cut it: a shorter deck at the corners that only checks function (for example 16 words of each row and column), a start from `uic` with every node preset, or splitting the checkerboard corners into a make target whose results are recorded, as the specification allows for sweeps too long for CI.

## Repository

| path | contents |
|---|---|
| `cells/` | xschem leaf cells and their symbols (`scripts/make_symbol.py` generates the symbols) |
| `spice/` | `wl_driver_column`, `bit_slice`, `control` and the top level `sokwl` |
| `benches/` | ngspice decks, their generator `make_decks.py` and the butterfly post-script |
| `signoff/` | `sokwl.limits.toml` (locked), `sokwl.toml` and the pending list |
| `doc/` | design review and design failures |
| `tests/` | unit tests of the project's own measurements, with their cases |
