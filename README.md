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

RESULTS_TABLE

## Getting started

You need the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice, xschem, Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off tool that this project is judged by.

| command | what it does |
|---|---|
| `make` | netlists the leaf cells and runs the checkerboard at tt through `signoff sim`, printing bits correct, access time and energy |
| `make test` | what CI runs: the leaf netlists, the unit tests, `signoff validate` and `signoff run signoff/sokwl.toml` |
| `make lock` | compares the locked limits with their source, where that is present |

To run one bench at one corner, use `signoff sim signoff/sokwl.toml BENCH --corner NAME`. The whole-macro decks (checkerboard, read_path, walking, standby, power_up) are written by `benches/make_decks.py`. Edit the generator and run it again, rather than editing a deck.

## Sign-off

`signoff run signoff/sokwl.toml` judges every row of the specification and the project's own rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, each row with its best figure and the reason. The current verdict is SIGNOFF OPEN.

SIGNOFF_NOTES

## Simulation cost

COST_NOTES

## Repository

| path | contents |
|---|---|
| `cells/` | xschem leaf cells and their symbols (`scripts/make_symbol.py` generates the symbols) |
| `spice/` | `wl_driver_column`, `bit_slice`, `control` and the top level `sokwl` |
| `benches/` | ngspice decks, their generator `make_decks.py` and the butterfly post-script |
| `signoff/` | `sokwl.limits.toml` (locked), `sokwl.toml` and the pending list |
| `doc/` | design review and design failures |
| `tests/` | unit tests of the project's own measurements, with their cases |
