CPU budget
==========

Written by benches/cpu_budget.py from the run logs of .ci/run on a fresh clone of commit b3dc8d1 with an empty HOME (2026-12-24 and 25; 6,747 s of wall time on 8 cores, its spec check 5,829 s and its faults 835 s, with nothing else running). Each figure is the cpu_s that the run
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
     - 19 to 31
     - 235
   * - agreement
     - 2
     - 724 to 751
     - 1474
   * - flow
     - 1
     - 260 to 260
     - 260
   * - header
     - 10
     - 156 to 174
     - 1657
   * - leakage
     - 2
     - 758 to 790
     - 1548
   * - macro
     - 10
     - 2541 to 2776
     - 26573
   * - macro_seq
     - 2
     - 1522 to 1610
     - 3131
   * - model
     - 10
     - 159 to 187
     - 1738
   * - release
     - 3
     - 858 to 994
     - 2786
   * - rsnm
     - 20
     - 20 to 24
     - 449
   * - sequencer
     - 1
     - 0 to 0
     - 0
   * - stability
     - 4
     - 990 to 1326
     - 4578
   * - write_margin
     - 4
     - 21 to 24
     - 90
   * - rsnm under fault access_pulldown_swapped
     - 20
     - 18 to 28
     - 436
   * - sequencer under fault sequencer_same_polarity
     - 1
     - 0 to 0
     - 0
   * - model under fault skew_tap_width
     - 10
     - 144 to 187
     - 1643

Total: 46598 CPU seconds, 777 core-minutes, against a budget of 200.
