Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix.

Kit buffers wired backwards in the macro bench
   The first macro bench connected the input buffers as (input, output), and every pin floated near mid-rail at
   the operating point. The kit's buffer takes its output first (X A VDD VSS). The buffers were reconnected.

Macro bench far over its CPU budget
   The first macro bench simulated 4.2 us: three power-ups with 16 reads each, a 16-row write and a 16-row
   read-back. At the typical corner ngspice needed about 0.5 s of CPU for every nanosecond of it (about
   0.1 s a time point for some 2,900 PSP devices), so one run would have taken over half an hour. The bench
   was shortened: every row is read through Q after the plain power-up only, the skewed power-ups read their
   first word through Q and the rest at the cell nodes, and the read-back covers two rows that hold
   0x5555 and 0xAAAA. The sparse KLU solver with the default tolerances (reltol 1e-3) took 5.7 minutes for
   600 ns where gear integration at reltol 1e-4 took over 12.

Write-trip sweep on closed-loop cells
   A DC sweep of the bitline on intact cells restarted the operating point wherever a step did not converge,
   and flipped cells that still held a 1, so hundreds of cells seemed to flip at the same step. The write
   margin is now the write noise margin of the broken-loop half cells with the written bitline at ground.

Long-channel NMOS as the slow wordline pull-down
   A 0.15/2.7 um NMOS with its gate at VDD gave a release fall of 53 ns at fs, 3 ns above the 50 ns floor,
   because the cold fast NMOS is the quick case. Four rppd units in series (about 80 kohm) replaced it; their
   fall time moves by about 10 % over the resistor corners and is 67.6 to 81.7 ns over the five corners.

Operating point of the control block at ss
   With reltol 1e-4 the operating point of the decoder and control bench failed at ss. That bench starts from
   a supply ramp with uic instead. The hold latch is tipped toward the set state by two gate capacitors, so it
   powers up set.

Bench variables lost between runs
   A control-section loop that kept its counters in ngspice vectors lost them when each run made a new plot,
   and ran only once. The release and stability benches set their cases with alterparam and reset, one block
   a case, and collect the results from the named plots.
