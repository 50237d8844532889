CPU budget
==========

Written by benches/cpu_budget.py from the run logs of .ci/run on a fresh clone of commit 7c97e01 with an empty HOME (2026-12-25; 6,084 s of wall time on 8 cores, its spec check 5,329 s and its faults 691 s, with nothing else running). Each figure is the cpu_s that the run
printed at its end: the user and system time of its ngspice processes, or of the compiles, simulations
and flow of a command bench. Post scripts, tables, layout and unit tests are not counted.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s, each
     - CPU s, total
   * - column
     - 10
     - 15 to 21
     - 184
   * - agreement
     - 2
     - 686 to 694
     - 1381
   * - flow
     - 1
     - 222 to 222
     - 222
   * - header
     - 10
     - 131 to 156
     - 1448
   * - leakage
     - 2
     - 696 to 712
     - 1408
   * - macro
     - 10
     - 2287 to 2589
     - 24490
   * - macro_seq
     - 2
     - 1347 to 1400
     - 2747
   * - model
     - 10
     - 130 to 200
     - 1637
   * - release
     - 3
     - 757 to 882
     - 2470
   * - rsnm
     - 20
     - 20 to 32
     - 545
   * - sequencer
     - 1
     - 0 to 0
     - 0
   * - stability
     - 4
     - 914 to 1244
     - 4256
   * - write_margin
     - 4
     - 20 to 20
     - 80
   * - rsnm under fault access_pulldown_swapped
     - 20
     - 17 to 25
     - 398
   * - sequencer under fault sequencer_same_polarity
     - 1
     - 0 to 0
     - 0
   * - model under fault skew_tap_width
     - 10
     - 120 to 160
     - 1357

Total: 42624 CPU seconds, 710 core-minutes, against a budget of 200.
