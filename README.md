# modest-key

modest-key is a 256-bit SRAM macro on IHP SG13G2 whose power-up state is the identity key of a
power-management chip. The 16 by 16 array of 6T cells sits on its own supply (VDDA) behind a slew-controlled PMOS
header and is powered only for the microsecond that an authentication needs. Each cell's preference is measured
in silicon: three power-ups (plain, skewed toward 0 and skewed toward 1 by a pin-selected fraction of VDD set on
the cell nodes) mark the stable cells, so that the masked start-up error can stay at 1 % or less from -40 to
85 C and 1.08 to 1.32 V with no fuzzy extractor.

Every block is a hand-written SPICE subcircuit on the kit's sg13_lv devices, each size cited from the drain
current, gm/ID or delay tables that `make tables` builds. The whole macro runs with the kit's mismatch at all five
corners: it writes and reads back a pattern, returns its start-up word through Q after each of the three
power-ups and marks the stable cells. The start-up error model, the sequencer logic, the drawn column and the
datasheet are not built yet; they, and every row not met, are listed in `signoff/pending`.

## Block diagram

```
            ┌────────────────────────────── mk_macro ──────────────────────────────┐
 CLK CE WE  │  ┌─────────┐ ck wle wen sae pre_n preset_g hold                      │
 PRESET     │  │ mk_ctrl │ bl_z bl_s blb_z blb_s (skew switches, break-before-make) │
 SKEW_MODE ─┼─▶│         │───────────────┐                                        │
 PWR_EN ────┼─▶└─────────┘               ▼                                        │
 A D        │  ┌──────────────────────── mk_array ─────────────────────────────┐   │
 REF_EN     │  │ mk_header    PWR_EN ─▶ VDDA (slew-limited), VDDA_OK           │   │
 SKEW[3:0] ─┼─▶│ mk_skew_ref  rppd strings ─▶ VSK = (c+1)·VDD/256, VZ       │   │
            │  │ mk_decoder   A, wle, preset_g, hold ─▶ WL[15:0]              │   │
            │  │ 16 x mk_column                                              │───┼─▶ Q[15:0]
            │  │   mk_precharge (precharge, write and skew driver, on VDD)    │   │   VDDA_OK
            │  │   16 x mk_bitcell (on VDDA)                                 │   │
            │  │   mk_sense (StrongARM and output latch)                     │   │
            │  └─────────────────────────────────────────────────────────────┘   │
            └──────────────────────────────────────────────────────────────────────┘
```

## Tools

The project needs ngspice (45), Python 3 with pytest, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the
sign-off command installed on the design machine. `signoff` runs the benches at the corners of the locked
limits with the kit's mismatch and judges every figure. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the input vectors and runs the whole macro at the typical corner; prints the start-up word, the mask and the figures |
| `make test` | the CI command: runs the unit tests, draws the column, then `signoff run` on `signoff/mk_column.toml` and `signoff/modest_key.toml`, then prints `signoff/pending` |
| `make layout` | draws the column (16 cells, precharge, write and skew driver, sense amplifier) into `build/gds/mk_column.gds` |
| `make plot-layout` | the picture of the drawn column, `doc/mk_column.png` |
| `make rtl` | the sequencer's Icarus bench and reset test; prints failures and unknown outputs |
| `make flow` | the sequencer through the stock OpenROAD flow into `build/flow`; prints slack and routing violations |
| `make cosim` | compiles the sequencer and its read-back driver for d_cosim, for the `macro_seq` bench |
| `make plots RUN="..."` | the datasheet's plots from the last sign-off run in `build/` |
| `make tables` | drain current, gm/ID, gds, fT and inverter-delay tables of sg13_lv devices at every corner into `build/tables` |
| `make decks` | rewrites the repeated netlists (margin decks, the header bench's array, the skew string) from `benches/decks.py` |
| `make crossings` | each block's shortest bench at the crossings of the ranges that CI's corners leave out, into `build/crossings`; not part of CI |
| `make budget RUN="..."` | writes the CPU budget document from the run logs of the last sign-off run in `build/` |

## Results

The figures below come from the final CI run: `.ci/run` on a fresh clone of commit 95cb0fc with an empty HOME,
on 2026-12-24, whose `signoff run signoff/modest_key.toml` ended SIGNOFF OPEN with every miss on the pending
list. Every figure is from the schematic with estimated wire loads, since no layout is drawn yet, and every row
with samples carries the kit's mismatch with fixed seeds, two samples a corner.

| Row | Figure | Limit | Status |
|---|---|---|---|
| function, whole macro: read-back, start-up word through Q against the cell nodes, enrollment order | 0 errors at every corner and sample | 0 | met |
| clock to read data | 1.25 (ff) to 2.36 ns (ss) | at most 5 ns | met on the schematic |
| PWR_EN to the first valid start-up word | 211 (ff) to 372 ns (ss) | at most 1000 ns | met |
| read current at 50 MHz, tt | 64.9 to 65.6 uA | at most 150 uA | met |
| read current with SKEW_MODE left at 01, tt | 72.8 to 73.3 uA | at most 150 uA | met |
| read noise margin, worst of 512 cells, 1.08 V, -40 and 85 C | 112.4 mV (fs, 85 C) | at least 80 mV | met at every corner |
| write margin, worst of 512 cells, sf, 1.08 V | 251.7 mV (-40 C) | above 0 | met |
| stable cells that flip between 27 C and either end, datasheet code | 0 (ss), 1 (ff) | at most 2 | met |
| header turn-on, PWR_EN to VDDA at 10 % | 4.7 to 15.3 ns | at most 20 ns | met at every corner and both ends |
| VDDA 10 to 90 % | 144 (ff, -40 C) to 269 ns (ss, -40 C) | 120 to 300 ns | met at every corner and both ends |
| VDDA when VDDA_OK asserts | 0.9996·VDD or more | at least 0.95·VDD | met |
| release skew error at VDDA = 0.3 V, codes 0, datasheet and 15 | 5.51 (tt), 6.45 (ss), 9.99 mV (ff) | at most 2.3 mV | missed (pending) |
| retention leakage, ff, 85 C, 1.32 V (stretch) | 1452 to 1506 nA | at most 400 nA | missed (pending, gates nothing) |
| masked bit error, stable fraction, model agreement | no figure | see the specification | the model is not built |

The macro marks 112 to 160 of the 256 cells stable at the datasheet code (2) over the corners and samples. The
planted fault (access and pull-down widths swapped) fails the read noise margin. The runs of that CI run took
484 core-minutes of CPU in all, 351 of them in the ten macro runs, against the plan's 200 (the CPU budget
document in doc/ lists every bench); that row is open. The crossings of the ranges that CI's corners leave out
are in the crossing runs document in doc/.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one block a file (`mk_macro` over `mk_ctrl` and `mk_array`, which holds the header, skew reference, decoder and columns), and `datasheet_skew.param`, the datasheet skew code |
| `benches/` | ngspice decks and their post scripts; `stimulus.py` writes the input vectors and the schedule, `decks.py` the repeated netlists, `macro_fixture.inc` and `array_fixture.inc` hold the macro and the array core with their input buffers, `cpu_seconds.py` prints each run's CPU time and `cpu_budget.py` totals it, `model_bench.py` and `agreement.py` are the model's command benches, `sequencer/` holds the sequencer's Icarus benches and the behavioural macro, `datasheet_plots.py` draws the datasheet's plots |
| `modest_key/` | mask scoring, waveform readout, release figures, read and write margins, sizing tables, the start-up error model |
| `layout/` | the gdstk script of the drawn column and the script of its picture |
| `rtl/` | `mk_sequencer.sv`, the SystemVerilog sequencer of the three power-ups |
| `flow/` | the sequencer's OpenROAD flow script, its settings, SDC and slack report |
| `tests/` | unit tests, hand-made cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the macro and of the drawn column, their copies of the locked limits, and the pending list |
| `doc/` | the datasheet and its plots, the design review, the design failures, the CPU budget (written by `make budget`), the crossing runs, the column's schematic and extracted figures, and the picture of the drawn column |
