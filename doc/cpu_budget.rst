CPU budget
==========

Written by benches/cpu_budget.py from the run logs of .ci/run on a fresh clone of commit 95cb0fc with an empty HOME (2026-12-24; its spec check took 4,062 s of wall time on 8 cores, with nothing else running). Each figure is the cpu_s that the run
printed at its end (user and system time of its ngspice process); post scripts are not counted.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s, each
     - CPU s, total
   * - header
     - 10
     - 108 to 119
     - 1127
   * - leakage
     - 2
     - 582 to 602
     - 1184
   * - macro
     - 10
     - 1914 to 2289
     - 21063
   * - release
     - 3
     - 549 to 650
     - 1786
   * - rsnm
     - 20
     - 13 to 19
     - 313
   * - stability
     - 4
     - 665 to 919
     - 3148
   * - write_margin
     - 4
     - 14 to 17
     - 61
   * - rsnm under fault access_pulldown_swapped
     - 20
     - 17 to 20
     - 368

Total: 29050 CPU seconds, 484 core-minutes, against a budget of 200.
