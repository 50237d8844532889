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

Write data overwritten at the falling clock edge
   The bench moves D, A, CE and WE at the falling clock edge. Write enable and the wordline close 0.3 and 0.6 ns
   after that edge at tt, so in the first whole macro run the write of row 0 (0x5555) took the next cycle's
   data (0xAAAA) and row 0 read back as 0xFFFF. A write data latch in each column now follows wen through
   two inverters. It shuts as the write starts and opens only after the write stacks are off.

Input edges from XSPICE sources
   With mismatch on, runs driven by d_source and dac_bridge stopped with 'timestep too small' exactly at an
   input edge (50 ns, the rising PRESET). Plain PWL sources, written by the stimulus script, passed that edge.

Macro runs with mismatch stop during the VDDA ramp
   Open. Every macro and stability run with mismatch stops with 'timestep too small', mostly between 220 and
   530 ns, while VDDA rises and the cells resolve; two runs stopped at the first clock edge near 21 ns. Gear
   integration (also at reltol 1e-4 and with maxord 2), rshunt, itl4 = 100, xmu = 0.3, trtol = 1 and the dense
   solver each failed the same way, and the dense solver failed at the operating point. Mismatch turned off in
   the cells alone, or in the periphery alone, still failed. The array alone behind the header, with mismatch,
   ramps to VDD cleanly. A raw dump of the tt run that stopped at 358 ns shows the decoder's address latches
   and their enable alternating by about 0.1 V from one 2 ns time point to the next, with the clock net and the
   supply current alternating in sign too. A maximum step of 0.2 ns carried that run past 420 ns, but in the
   macro bench the same setting still stopped at 491 ns in sample 1 and at 54 ns in sample 2. The cause is not
   found yet.

Header ramp too fast at fs
   Open. VDDA rises 10 to 90 % in 80.4 ns at fs, against at least 120 ns. The VDDA detector's NMOS is
   relatively strong at fs and fires the boost pull-down early. A trial at fs alone gave 99 ns with the
   detector NMOS at L = 10 um and 118 ns at 20 um. About 30 um, rerun at every corner, is the next step.

Skew lost in the release bench
   Open. When VDDA crosses 0.3 V the two nodes of every sampled cell are equal (40 to 104 mV of common mode)
   in the skewed cases too, so the error against the skew target is 116 mV at tt. Whether the skew never reaches
   the bitlines in that bench or is lost at release is not known yet.

Planted fault on the access width does not fail its row
   Open. Drawing the access devices at the pull-down's width lowers the worst read noise margin of the
   Monte Carlo array only from 112.4 to 109.0 mV (fs, 85 C, 1.08 V), still above 80 mV. The margin of this
   cell is far less sensitive to the cell ratio than the plan assumed. The fault stays in the configuration and
   on the pending list, and the design is not weakened to make it fail.
