CPU budget
==========

Written by benches/cpu_budget.py from the run logs of .ci/run on a fresh clone of commit cb5bf64 with an empty HOME (2026-12-26; 5,763 s of wall time on 8 cores, its spec check 5,145 s and its faults 529 s; nothing else ran on the machine but a few seconds of log reads). Each figure is the cpu_s that the run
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
     - 23 to 35
     - 278
   * - agreement
     - 2
     - 663 to 698
     - 1361
   * - flow
     - 1
     - 230 to 230
     - 230
   * - header
     - 10
     - 144 to 167
     - 1536
   * - leakage
     - 2
     - 459 to 460
     - 919
   * - macro
     - 10
     - 2055 to 2681
     - 23155
   * - macro_seq
     - 2
     - 1382 to 1434
     - 2816
   * - model
     - 10
     - 92 to 116
     - 1027
   * - release
     - 3
     - 768 to 917
     - 2543
   * - rsnm
     - 20
     - 19 to 22
     - 407
   * - sequencer
     - 1
     - 0 to 0
     - 0
   * - stability
     - 4
     - 849 to 1193
     - 4012
   * - write_margin
     - 4
     - 20 to 22
     - 84
   * - rsnm under fault access_pulldown_swapped
     - 20
     - 18 to 22
     - 399
   * - sequencer under fault sequencer_same_polarity
     - 1
     - 0 to 0
     - 0
   * - model under fault skew_tap_width
     - 10
     - 91 to 120
     - 1034

Total: 39801 CPU seconds, 663 core-minutes, against a budget of 200.
