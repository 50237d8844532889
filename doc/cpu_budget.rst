CPU budget
==========

Written by benches/cpu_budget.py from the run logs of .ci/run on a fresh clone of commit f914328 (2026-12-24; its spec check took 4,678 s of wall time on 8 cores, with hand runs at the lowest priority beside it). Each figure is the cpu_s that the run
printed at its end (user and system time of its ngspice process); post scripts are not counted.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s, each
     - CPU s, total
   * - header
     - 10
     - 146 to 161
     - 1537
   * - leakage
     - 2
     - 821 to 826
     - 1647
   * - macro
     - 10
     - 2026 to 2399
     - 22272
   * - release
     - 3
     - 944 to 976
     - 2870
   * - rsnm
     - 20
     - 19 to 31
     - 435
   * - stability
     - 4
     - 1126 to 1226
     - 4706
   * - write_margin
     - 4
     - 21 to 23
     - 88
   * - rsnm under fault access_pulldown_swapped
     - 20
     - 20 to 29
     - 480

Total: 34035 CPU seconds, 567 core-minutes, against a budget of 200.
