Crossing runs
=============

`make crossings` runs each block's shortest bench at the crossings of the ranges that CI's five corners leave
out: ff at 85 C and at -40 C with 1.08 V (ff_hot_low, ff_cold_low), ss at 85 C with 1.32 V (ss_hot_high), sf at
-40 C and fs at 85 C with 1.08 V (sf_cold, fs_hot), and the resistor and capacitor corners against the transistor
corners (ss_passives_fast: ss, -40 C, 1.08 V with bcs passives; ff_passives_slow: ff, 85 C, 1.32 V with wcs
passives). The figures below come from one `make crossings` at commit c30231f on 2026-12-23, run while the
final CI run used the same cores. It is not part of CI and gates nothing; its misses are on the pending list.

Where a row fixes temperature or supply (`at` in the configuration), the bench runs at the row's values and only
the process and passive corners of the crossing apply: the read noise margin and write margin runs are at
1.08 V and both temperature ends, and the header runs at both temperature ends at the crossing's supply. So the
read and write margin crossings repeat CI's conditions for the transistor corners, and their figures equal CI's.
The benches with no row (read_path, ctrl_timing, skew_ref) and the release bench run at the crossing's own
temperature and supply. Only the rows that carry samples see mismatch (read and write margins, two samples).

.. list-table::
   :header-rows: 1
   :widths: 18 40 14 28

   * - Bench
     - Figure over the seven crossings
     - Limit
     - Result
   * - header
     - VDDA 10 to 90 %: 167.0 (ff_hot_low, 85 C) to 229.0 ns (ss_passives_fast, -40 C); PWR_EN to VDDA at
       10 %: 4.8 to 13.5 ns; VDDA at VDDA_OK 0.99963·VDD or more
     - 120 to 300 ns; 20 ns; 0.95·VDD
     - met
   * - rsnm
     - worst of 512 cells 112.36 mV (fs_hot, 85 C, sample 2), 28 runs
     - at least 80 mV
     - met
   * - write_margin
     - worst of 512 cells 251.68 mV (sf_cold, -40 C, sample 1), 28 runs, no cell fails
     - above 0
     - met
   * - skew_ref
     - VSK within 0.106 LSB of (c+1)·VDD/256 at codes 0 to 15 (fs_hot); string current 10.5 to 12.5 uA
     - none (block bench)
     - VSK within 0.5 LSB everywhere
   * - read_path
     - bitline split at SAE 465 (ss_passives_fast) to 1006 mV (ff_passives_slow); SAE to Q 0.22 to 0.54 ns;
       read_ok 1 at every crossing
     - none (block bench)
     - reads correctly everywhere
   * - ctrl_timing
     - break-before-make gap of the skew switches 0.995 (ff_passives_slow) to 1.62 ns; wordline release fall
       66.2 to 82.8 ns; wl_errors and ctrl_errors 0 at every crossing
     - the plan: fall over at least 50 ns
     - met
   * - release
     - worst case of codes 0, datasheet and 15: 0.98 (ff_cold_low), 1.53 (fs_hot), 3.58 (sf_cold), 6.54
       (ss_passives_fast), 7.16 (ss_hot_high), 211.3 (ff_passives_slow) and 283.9 mV (ff_hot_low); at the
       datasheet code 0.25 to 1.29 mV at the first five, 38.7 and 283.9 mV at the two ff crossings at 85 C
     - at most 2.3 mV
     - missed at five crossings

The release misses are those of the release_skew_error row in CI, at other conditions. At sf_cold,
ss_passives_fast and ss_hot_high each node keeps about nine tenths of its skew at code 15, the gain loss from
each cell's own access device after its cut-off that the design failures describe. At ff, 85 C (ff_hot_low at
1.08 V, ff_passives_slow at 1.32 V) the cells have already regenerated when VDDA crosses 0.3 V: at ff_hot_low the
difference is -296.5 mV for a target of -12.7 mV at the datasheet code, so the figure measures the regeneration,
in the skew's direction, and not a lost skew. At the start of the ramp the same cells hold 10.4 mV of that
12.7 mV, and 42.5 of 67.5 mV at code 15, because the floating high node leaks before the ramp at 85 C.

The release runs at the five crossings other than ff_hot_low and ff_cold_low stopped at signoff's time-out of
30 minutes of wall time, while the machine carried twice as many runs as cores. Their decks, as signoff wrote
them, were run again by hand with ngspice at the lowest priority and the post script run on their waveforms;
their figures above come from those runs (829 to 859 s of CPU each).

