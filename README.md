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
power-ups and marks the stable cells. The drawn column, the start-up error model, the sequencer with its flow and the datasheet (in
doc/) are built; every row not met is listed in `signoff/pending`.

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

The column is drawn (`layout/`), and every macro-level bench simulates it as extracted, with capacitance only.

![the drawn column, cells on the left](doc/mk_column.png)

The figures below, and the runs that made them, are in the datasheet's characteristics; `signoff/pending` lists
every row that is not met. In short, at the runs named there:

| Row | Figure | Limit | Status |
|---|---|---|---|
| drawn column: DRC, LVS, capacitance extraction | zero DRC errors, LVS match | | met (`signoff/mk_column.toml`, SIGNOFF PASS) |
| bitline split, weakest of 16 cells, extracted column | 0.041 (ff) to 0.117 ns (ss) | at most 0.9 ns | met at every corner |
| function, whole macro, extracted column | 0 errors at every corner and sample | 0 | met |
| clock to read data, extracted column | 1.402 (ff) to 2.763 ns (ss) | at most 5 ns | met |
| PWR_EN to the first start-up word, CE held high from PWR_EN | 211.4 (ff) to 352.8 ns (ss) | at most 1000 ns | met |
| read current at 50 MHz, tt | 95.3 to 98.4 uA | at most 150 uA | met |
| read noise margin, worst of 512 cells | 112.4 mV (fs, 85 C) | at least 80 mV | met |
| VDDA 10 to 90 %, drawn columns' load | 133 (ff, 85 C) to 242 ns (ss, -40 C) | 120 to 300 ns | met |
| stable fraction at code 2 (model, drawn cell) | 37.0 (fs) to 54.8 % (sf) | at least 50 % | missed at tt, ff and fs (pending) |
| masked bit error at code 2 (model, drawn cell) | 0.009 (sf) to 49.2 % (fs) | at most 1 % | missed at tt sample 2, ff and fs (pending; the largest figures are the bench's early reading at 85 C) |
| stable cells that change value, datasheet code | 0 (ss), 0 (ff) | at most 2 | met |
| model against the array, tt | 9.75 and 5.01 pp | at most 10 pp | met |
| sequencer bench, reset test | 0 failures, 0 unknown outputs | 0 | met |
| sequencer slack, routing | setup 4.020 ns, hold 0.064 ns, 0 violations | at least 0 | met |
| authentication through the sequencer (d_cosim), tt | 0 errors | 0 | met |
| release skew error at VDDA = 0.3 V, extracted column | 8.49 (tt) to 284.5 mV (ff) | at most 2.3 mV | missed (pending; at ss the release's gain loss, at tt the cells' own gain before 0.3 V, and at ff the cells regenerate before 0.3 V) |
| retention leakage (stretch) | 1478 to 1513 nA | at most 400 nA | missed (pending) |

Every figure in the table comes from `.ci/run` on a fresh clone of commit 9c6b2cc with an empty HOME, which
exited 0 after 7,157 s of wall time on 8 cores: SIGNOFF PASS for the drawn column and SIGNOFF OPEN for the
macro, every miss on the pending list. That is over the 100 minutes aimed at (`cpu_budget` on the pending
list): every bench but the read noise margin took 8 to 42 % more CPU than in the run of commit 7c97e01
(6,084 s), the macro runs 15 % more for 4 % more time points (tt sample 1), while the longer ramp reaches
only the macro and leakage benches, so most of it is the machine's speed under load. The plain start-up words
of its macro runs hold 122 to 140 ones of 256 at every corner, now that each cell node has the same
capacitance to both rails (design failures).

The three planted circuit and logic faults and the layout fault are [[fault]] entries of the configurations:
access and pull-down widths swapped (read noise margin, caught), the skew string's tap units at half width (the
model's stable fraction, 21.0 and 21.8 % at tt by hand; signoff cannot count it while that row is missed
without the fault, so it is on the pending list), both skewed power-ups at one polarity (sequencer bench,
caught), and a bitline via dropped from the column (LVS, caught), all in the same run. CPU is counted by `make
budget` as the seconds that each run printed (its ngspice processes, or the compiles, simulations and flow of a
command bench); post scripts, tables, layout and unit tests are not counted.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one block a file (`mk_macro` over `mk_ctrl` and `mk_array`, which holds the header, skew reference, decoder and columns), and `datasheet_skew.param`, the datasheet skew code |
| `benches/` | ngspice decks and their post scripts; `stimulus.py` writes the input vectors and the schedule, `player.sv` plays the pins of the macro and leakage benches through d_cosim and holds each ramp until VDDA_OK, `decks.py` the repeated netlists, `macro_fixture.inc` and `array_fixture.inc` hold the macro and the array core with their input buffers, `cpu_seconds.py` prints each run's CPU time and `cpu_budget.py` totals it, `model_bench.py` and `agreement.py` are the model's command benches, `sequencer/` holds the sequencer's Icarus benches and the behavioural macro, `datasheet_plots.py` draws the datasheet's plots |
| `modest_key/` | mask scoring, waveform readout, release figures, read and write margins, sizing tables, the start-up error model |
| `layout/` | the gdstk script of the drawn column and the script of its picture |
| `rtl/` | `mk_sequencer.sv`, the SystemVerilog sequencer of the three power-ups |
| `flow/` | the sequencer's OpenROAD flow script, its settings, SDC and slack report |
| `tests/` | unit tests, hand-made cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the macro and of the drawn column, their copies of the locked limits, and the pending list |
| `doc/` | the datasheet and its plots, the design review, the design failures, the CPU budget (written by `make budget`), the crossing runs, the column's schematic and extracted figures, and the picture of the drawn column |
