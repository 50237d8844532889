CPU budget
==========

Written by benches/cpu_budget.py from the run logs of .ci/run on a fresh clone of commit 9c6b2cc with an empty HOME (2026-12-25; 7,157 s of wall time on 8 cores, its spec check 6,090 s and its faults 985 s; one hand run of about four minutes on one core overlapped its last minutes, when at most six cores were busy). Each figure is the cpu_s that the run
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
     - 19 to 28
     - 221
   * - agreement
     - 2
     - 774 to 808
     - 1581
   * - flow
     - 1
     - 285 to 285
     - 285
   * - header
     - 10
     - 152 to 194
     - 1709
   * - leakage
     - 2
     - 830 to 848
     - 1678
   * - macro
     - 10
     - 2685 to 2931
     - 28135
   * - macro_seq
     - 2
     - 1558 to 1569
     - 3127
   * - model
     - 10
     - 176 to 230
     - 2007
   * - release
     - 3
     - 831 to 950
     - 2679
   * - rsnm
     - 20
     - 20 to 33
     - 490
   * - sequencer
     - 1
     - 0 to 0
     - 0
   * - stability
     - 4
     - 1086 to 1548
     - 5125
   * - write_margin
     - 4
     - 21 to 31
     - 107
   * - rsnm under fault access_pulldown_swapped
     - 20
     - 20 to 25
     - 456
   * - sequencer under fault sequencer_same_polarity
     - 1
     - 0 to 0
     - 0
   * - model under fault skew_tap_width
     - 10
     - 166 to 219
     - 1933

Total: 49535 CPU seconds, 826 core-minutes, against a budget of 200.
