CPU budget
==========

Written by benches/cpu_budget.py from the run logs of .ci/run on a fresh clone of commit 5057394 with an empty HOME (2026-12-26; 7,332 s of wall time on 8 cores, its spec check 6,313 s and its faults 937 s; nothing else ran on the machine but a few seconds of log reads). Each figure is the cpu_s that the run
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
     - 17 to 26
     - 206
   * - agreement
     - 2
     - 729 to 761
     - 1490
   * - flow
     - 1
     - 251 to 251
     - 251
   * - header
     - 10
     - 178 to 243
     - 2072
   * - leakage
     - 2
     - 834 to 834
     - 1668
   * - macro
     - 10
     - 2803 to 3134
     - 29613
   * - macro_seq
     - 2
     - 1716 to 1717
     - 3434
   * - model
     - 10
     - 156 to 203
     - 1771
   * - release
     - 3
     - 957 to 1122
     - 3097
   * - rsnm
     - 20
     - 19 to 27
     - 479
   * - sequencer
     - 1
     - 0 to 0
     - 0
   * - stability
     - 4
     - 950 to 1328
     - 4515
   * - write_margin
     - 4
     - 25 to 29
     - 110
   * - rsnm under fault access_pulldown_swapped
     - 20
     - 21 to 31
     - 477
   * - sequencer under fault sequencer_same_polarity
     - 1
     - 0 to 0
     - 0
   * - model under fault skew_tap_width
     - 10
     - 151 to 212
     - 1825

Total: 51006 CPU seconds, 850 core-minutes, against a budget of 200.
