CPU budget
==========

Written by benches/cpu_budget.py from the run logs of .ci/run on a fresh clone of commit 45fd4c0 (2026-12-23; its spec check took 5,503 s of wall time on 8 cores, shared with make crossings for its first 40 minutes and with five hand runs at the lowest priority after that). Each figure is the cpu_s that the run
printed at its end (user and system time of its ngspice process); post scripts are not counted.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s, each
     - CPU s, total
   * - header
     - 10
     - 119 to 153
     - 1301
   * - leakage
     - 2
     - 757 to 758
     - 1515
   * - macro
     - 10
     - 2070 to 2375
     - 22119
   * - release
     - 3
     - 846 to 872
     - 2588
   * - rsnm
     - 20
     - 18 to 23
     - 383
   * - stability
     - 4
     - 1015 to 1126
     - 4298
   * - write_margin
     - 4
     - 18 to 21
     - 77
   * - rsnm under fault access_pulldown_swapped
     - 20
     - 17 to 19
     - 355

Total: 32636 CPU seconds, 544 core-minutes, against a budget of 200.
