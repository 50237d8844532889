# modest-key

modest-key is a 256-bit SRAM macro on IHP SG13G2 whose power-up state is the identity key of a
power-management chip. The 16 by 16 array of 6T cells sits on its own supply (VDDA) behind a slew-controlled PMOS
header and is powered only for the microsecond that an authentication needs. Each cell's preference is measured
in silicon: three power-ups (plain, skewed toward 0 and skewed toward 1 by a pin-selected fraction of VDD set on
the cell nodes) mark the stable cells, so that the masked start-up error can stay at 1 % or less from -40 to
85 C and 1.08 to 1.32 V with no fuzzy extractor.

Every block is a hand-written SPICE subcircuit on the kit's sg13_lv devices. The macro is a first cut. Its
block benches pass at the typical corner, but the whole macro has not yet finished a run with mismatch, because
ngspice stops during the array's power-up (see `doc/failures.rst`). The rows not met yet, and the parts not built
yet, are listed in `signoff/pending`.

## Block diagram

```
 VDD ──┬──────────────┬────────────────────────────┬──────────────┐
       │              │                            │              │
  ┌────┴────┐   ┌─────┴──────┐ VSK,VZ ┌────────────┴──────────────┴──┐
  │mk_header│   │mk_skew_ref │───────▶│ 16 x mk_column                │
  │ PWR_EN  │   │ rppd string│        │  mk_precharge (precharge,     │
  └─┬──┬────┘   │ REF_EN SKEW│        │   write and skew driver)      │
    │  │ VDDA   └────────────┘        │  16 x mk_bitcell on VDDA      │
    │  └─────────────────────────────▶│  mk_sense (StrongARM, latch)  │──▶ Q[15:0]
    │ VDDA_OK   WL[15:0]              └───────────────▲───────────────┘
    │  ┌──────────┐──────────────────────────────────┘│ PRE_N WEN SAE skew switches
    │  │mk_decoder│◀──────┐                            │
    │  └──────────┘  ┌────┴────┐ CLK CE WE D[15:0] PRESET SKEW_MODE
    └───────────────▶│ mk_ctrl │───────────────────────┘
                     └─────────┘
```

## Tools

The project needs ngspice (45), Python 3 with pytest, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the
sign-off command installed on the design machine. `signoff` runs the benches at the corners of the locked
limits and judges every figure; its last line is the verdict, and only `SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make` | builds the input vectors and runs the whole macro at the typical corner; prints the start-up word, the mask and the figures |
| `make test` | runs the unit tests, then `signoff run signoff/modest_key.toml`, then prints `signoff/pending` |
| `make tables` | gm/ID, gds, fT and inverter-delay tables of sg13_lv devices into `build/tables` |

## Results

The figures below come from the last `signoff run signoff/modest_key.toml` of 2026-12-23, made on a fresh clone
through `.ci/run`; it ended SIGNOFF OPEN, with every miss on the pending list. Every figure is from the schematic
with estimated wire loads, since no layout is drawn yet.

| Row | Figure | Limit | Status |
|---|---|---|---|
| read noise margin, worst of 512 cells, 1.08 V, -40 and 85 C | 112.4 mV (fs, 85 C) | at least 80 mV | met at every corner |
| write margin, worst of 512 cells, sf, 1.08 V | 251.7 mV (-40 C) | above 0 | met |
| header turn-on, PWR_EN to VDDA at 10 % | 5.1 to 12.9 ns | at most 20 ns | met at every corner |
| VDDA 10 to 90 % | 80.4 ns (fs) to 215.0 ns | 120 to 300 ns | missed at fs |
| VDDA when VDDA_OK asserts | 0.99994·VDD or more | at least 0.95·VDD | met at every corner |
| release skew error | 99.7 to 156.3 mV (tt, ss, ff) | at most 2.3 mV | missed |
| whole macro: function, clock to read data, first word, read current | no figure | see the specification | ngspice stops in every run with mismatch |
| stable cells that flip | no figure | at most 2 | ngspice stops in every run |
| masked bit error, stable fraction, model agreement | no figure | see the specification | the model is not built |

The spec check took 538 to 947 s on 8 cores in the whole runs of that day, because every macro and stability run stopped early; a run in
which they finish is expected to take about 450 core-minutes (see `signoff/pending`).

Earlier developer runs, not part of CI, give the rest. One whole macro run without mismatch at tt, with a
stand-in header and the earlier input vectors, simulated 2.36 us in 27.5 minutes of CPU. It drew 58 uA during
reads at 50 MHz (72 uA with SKEW_MODE left at 01 and the rppd string on) and showed a write-data hold race,
since mended. The block bench of the skew reference gives VSK within 0.09 LSB of (c+1)·VDD/256 at every corner
and about 12 uA of string current at tt.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one block a file, and `datasheet_skew.param`, the datasheet skew code |
| `benches/` | ngspice decks, their post scripts and the input-vector generator |
| `modest_key/` | mask scoring, waveform readout, read and write margins, sizing tables |
| `tests/` | unit tests, hand-made cases in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, its copy of the locked limits, and the pending list |
| `doc/` | the design review and the design failures |
