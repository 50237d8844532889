Design failures
===============

Each entry is a failure met while the macro was built, with its cause and the fix. A run is named by its bench,
corner and sample; runs by hand are copies of the deck that signoff wrote, changed as the entry says.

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
   Every whole-macro run with mismatch stopped with 'timestep too small', at the time the review reported (macro,
   tt, samples 1 and 2, gear, 0.5 ns step: 1522 and 1951 ns). The stop was reproduced in 40 s on the header
   bench with the kit's mismatch, whose 256 cells stopped at 70 to 103 ns at tt in all 8 seeds tried (hand runs,
   seeds 1 to 8). With floating-point traps enabled the first invalid operation was found inside the PSP model,
   in the junction part, on an access device of a closed row: the square root of a value just below zero, at a
   Newton iterate where the node voltages had already grown to 1e8 V. The iterates before it swung by tenths of a
   volt for many iterations. ngspice raises the iteration limit of a time point to at least 100, and the OSDI
   models evaluate every retry at the last iterate, so one Newton step that runs away is never recovered and the
   step shrinks to nothing. The node that ngspice names is only the first node of the netlist, because every node
   is NaN by then.
   The runaway starts where a cell regenerates within one time step: at the stop a cell node moved 0.14 V in one
   accepted step while VDDA was at 0.75 V (header bench, ss, -40 C). The step control lets the step grow to its
   maximum while a cell sits near its metastable point, and the snap then falls inside a step that is longer than
   the cell's regeneration time. Failure rates on the header bench (8 to 40 seeds each): at tt 8 of 8 runs stopped
   with a 0.5 ns maximum step, 1 of 8 with 0.25 ns and none with 0.2 ns; at ss, -40 C 16 of 16 stopped with
   0.2 ns, 8 of 16 with 0.15 ns, 1 of 8 with 0.13 ns and none of 40 with 0.1 ns. Tried without effect at 0.5 ns:
   mismatch of width and length off, of threshold and mobility off, induced gate noise off in a copy of the
   model, 128 fF on the bitlines, bitlines held by ideal sources, the iteration limit, trtol = 1, chgtol down to
   1e-17, and the first-order method, which stopped earlier. A reltol of 1e-4 halved the stops at tt.
   Every transient now has a 0.1 ns maximum step. The whole macro then ran with mismatch for the first time:
   both samples at tt and sample 1 at ss met every row (macro, tt and ss, 2360 ns schedule and, at tt, the
   1940 ns one). Sample 2 at ss still stopped at 1862 ns (macro, ss, sample 2, twice).

Macro stop at a read at ss
   The stop of sample 2 at ss came 1 ns into the first read after the third power-up, as SAE rose and all 16
   StrongARM latches regenerated together, with steps of 60 to 70 ps set by the step control (raw dump of every
   node from 1845 ns). The read had split the bitlines by nearly the full supply (BLB at 0.02 V), so the latches
   started far from balance; it is the same runaway as in the cells, on a faster regeneration. The same run
   finished with reltol 1e-4 and a 0.1 ns step (2387 s of CPU), and with reltol 1e-3 and a 0.05 ns step
   (2302 s), against 1557 s for sample 1 as it was. reltol 1e-4 tightens the step control only where nodes move,
   and it also halved the stops on the header bench at a 0.5 ns step, so it was chosen.

Array benches without an operating point at ss
   With reltol 1e-4 every case of the release bench at ss, -40 C and every stability case after the first
   failed at the operating point: dynamic and true gmin stepping and source stepping all failed, so the case had
   no waveforms (stability and release, ss, samples 1 and 2, sign-off run at commit 96e8db0). A fresh load of
   the stability deck at -40 C failed the same way, and neither a nodeset nor an .ic of VDDA at 0 V helped
   (hand runs). At the last failed iterate the largest excursions were on a write-driver node (wbl) of several
   columns and on VDDA and the cell nodes of the unpowered array, which at t = 0 are held mainly by the leakage
   of off devices, orders of magnitude smaller at -40 C than at 27 C. The [spice] options now give every node
   1e-13 S to ground (rshunt 1e13), 0.1 pA at 1 V, at most a few nA over the macro's nodes against the
   retention leakage of about 1.5 uA, and the stability deck's cold case then found its operating point with
   dynamic gmin stepping (hand run, ss, sample 1). Every stability and release run, at ss too, then finished in
   the CI run of commit 45fd4c0, and the macro figures moved by less than 0.1 % against the run without it.

Stability cases at the corner's temperature
   ngspice's reset reloads the deck, and with it the .temp line of the corner, so an `option temp` set before a
   reset was lost: the skewed enrollment power-ups ran at the corner's temperature instead of 27 C, and at ss
   the 85 C case ran at -40 C (the 'Doing analysis at TEMP' lines of stability, ss and ff, at commit 96e8db0).
   The stable_flips figures of the earlier stability runs are therefore void. Each case now sets its
   temperature after its reset, and the deck saves a temperature probe (a B source of `temper`) and the supply,
   which the post script checks against each case's own conditions before it reads the cells.

Sense amplifier latches metastable at the operating point
   The set-reset latch of every sense amplifier has no input that sets it while SAE is low, so the operating
   point left all 16 at the metastable point (0.57 to 0.61 V), drawing 14.6 uA each at tt, and they resolved
   together at the first disturbing edge; a release run at ff stopped there at 40.3 ns. A nodeset did not hold
   them. The macro and array fixtures now start each latch from the last word read (0) with an .ic, and the
   control's hold latch from its set state.

Post scripts that could not import the project
   Started by signoff as `python3 benches/NAME.py`, a post script finds benches/ on its path but not the
   project's root, so the first whole-macro runs with mismatch ended with 'No module named modest_key' after
   the simulation had finished (macro, tt and ss). Every post script is now started as a module
   (`python3 -m benches.NAME`), and the unit tests start them the same way.

Header ramp spread over the corners
   The landed header took its slew current from a 0.15 by 250 um NMOS pair, and its VDDA detector ended the slew
   early at fs, so VDDA rose 10 to 90 % in 80 ns at fs and 215 ns at sf. Trials at fs with the detector NMOS at
   L = 10 and 20 um gave 99 and 118 ns. The header was redrawn: an rppd resistor sets a reference current, a
   mirror sinks it from a half-size replica of the switch held as a diode through the ramp, so the switch
   charges VDDA at a set current, and a detector that compares VDD - VDDA with a PMOS diode stops the slew
   through a latch. The notes below are the attempts on the way.

Header mirror output as a series stack
   Ten series units as the mirror output left nine nodes floating between off devices while PWR_EN was low, and
   the operating point went to NaN at ss, -40 C after gmin and source stepping failed (header bench by hand). A
   single output device replaced the stack.

Header VDDA detector on the switch gate
   Two PMOS on the switch gate, one sourced from VDD and one from VDDA, carried only nA at the ramp's gate level,
   so the detector output crept for about 100 ns and VDDA_OK came 110 ns after VDDA reached 90 % (header bench,
   tt, by hand). The detector now has a PMOS diode of its own and its sinks come from the rppd reference, and
   VDDA_OK came 2.5 ns after VDDA reached 99 %.

Header Miller slew set by its pre-pull
   With the replica released after the pull-down pulse, the gate settled to its Miller level slowly and the ramp
   followed the pulse current: 217, 274 and 153 ns at tt, ss and ff, but 82 ns at tt with a half-size replica and
   70 ns at ff with the pulse device twice as wide (header bench by hand). A 7 by 7 um MIM Miller capacitor
   widened the spread, because the capacitor corners follow the resistor corners. The replica now stays a diode
   through the ramp.

Header latch flipped inside one time step
   At ss, -40 C the detector latch set within one 0.5 ns step with its input at 0 V, while 256 cells resolved
   and pulled VDDA from 0.84 to 0.68 V, which cut the ramp short at 0.78·VDD (header bench). A weakened pull-up
   on the latch (0.3/0.18, for leakage) had let it flip, and it went back to 0.6/0.13.

Header switch current above the replica current
   With the replica held as a diode the switch drew about 2.85 times the replica current, and the first sink
   gave ramps of 40 to 86 ns (header bench by hand). A tenth of the reference current and a 9 ns pull-down pulse
   gave 140 to 279 ns over the corners.

Header bench lighter than the array
   The header bench carried the header's own 300 fF of wire but not the 300 fF supply grid that mk_array adds,
   so VDDA rose 10 to 90 % in 244 ns at tt and 338 ns at ss, -40 C in the whole macro (macro, tt and ss,
   sample 1) against 178 and 271 ns on the bench. The bench now carries the grid too, which gave 303 ns at ss,
   -40 C, and the mirror input went from ten units to seven. The ramp is now 144 to 271 ns over the corners and
   both temperature ends, 181 to 195 ns at tt (header, tt, ss and ff).

Header static current with PWR_EN low
   Open. At ff, 85 C the header draws 142 nA from VDD with PWR_EN low, 91 nA of it the switch's own off leakage at
   L = 0.18 um (320 nA at 0.13 um) (header, ff, 85 C). No row holds this current. A longer or narrower switch
   costs the 1 % hold of VDDA under reads, so a stacked switch or a gate driven above VDD would be needed. With
   PWR_EN high the header draws 48 nA at ff, 85 C.

Skew lost at release
   The landed release bench printed 99.7 to 156 mV because a failed meas kept its old value. Measured in Python
   on the array fixture, the landed circuit lost 11.0 mV at tt, 11.8 mV at ss and 8.2 mV at ff at code 15
   (release, 0.5 ns step). VSK dipped 11 to 15 mV while the wordlines fell, against 4 mV on VZ, because VSK sits
   behind (c+1) string units and VZ behind a switch alone. A zero string of the same units, tapped by the same
   selects, gives VZ the same source resistance, and the dip became common-mode (the difference within 0.1 mV of
   its preset value at 130 ns). A loss of about a tenth of the skew remains: after its access device is cut off,
   each node is pulled down by about a tenth of the rest of the wordline fall, and the node on the VSK side is
   cut off VSK higher on the wordline. No source impedance removes it. Zero-string units of 2.5 and 3.6 times the
   resistance did not settle VZ within the preset and were dropped.

Skew string shortened to 230 units, and restored
   A string of 233 and then 230 units put the bitline at (c+1)·VDD/230 so that the cells kept (c+1)·VDD/256, and
   gave 0.34 mV at tt, 0.46 mV at ss and 10.8 mV at ff (release, 0.5 ns step). The string went back to 256 units,
   because the bitline voltage of a skewed power-up is (c+1)·VDD/256 by definition. With the zero string the error
   is 5.5 mV at code 15 and 0.61 mV at the datasheet code at tt (release, tt, 0.1 ns step), and the row stays open.
   At ff, 85 C the cells already regenerate by VDDA = 0.3 V, and the floating high node leaks for the 60 ns
   between cut-off and ramp, so the figure there also measures that leak. The node difference at VDDA = 0.1 V is
   printed beside it.

Planted fault on the access width did not fail its row
   Drawing the access devices at the pull-down's width only takes the current ratio from 1.42 to 1.0, so the
   worst read noise margin stayed at 109 mV (rsnm, fs, 85 C). The fault now swaps the access and pull-down widths,
   a current ratio of 0.70 at tt; under it the rsnm bench gives 59.25 mV at fs, 85 C, sample 2, and 67.36 mV at
   ff, 85 C, sample 2, against 112.36 mV for the clean cell in the same run.

Bitcell ratio quoted as a width ratio
   The cell's comment claimed a cell ratio near 2 for a pull-down at twice the access width. The drain current
   tables give a current ratio of 1.31 to 1.49 over the corners. The rsnm runs at all five corners still give
   at least 112.36 mV (fs, 85 C, sample 2) and the write margin at sf at least 251.68 mV (-40 C, sample 1), so
   no size changed, and every comment now cites the table currents.

Maximum step of 0.1 ns only where a cell or latch regenerates
   ngspice keeps one maximum step for a whole transient, so a pacer was tried to hold a short step only in a
   window: two quadrature sines of 1.05 GHz on 1 pF behind 1 ohm, on a 10 V offset, switched on by a B source
   while PWR_EN is high and VDDA_OK low, with a 1 ns maximum step on the transient. Their truncation error held
   the step at 81 to 99 ps inside the window (median 90 ps). On the header bench with the kit's mismatch at ss,
   -40 C (hand runs, seeds 1 to 5) three of five runs stopped. Seeds 1 and 4 stopped at 460.6 and 460.5 ns,
   outside the window, just after the first wordline pulse opens the 16 cells of row 0 onto the bench's single
   bitline pair. Seed 2 stopped at 337.3 ns, inside the window and 4 ns before VDDA_OK, with VDDA at 0.967·VDD
   and rising faster over the last steps, where the detector latch ends the slew; the latch nodes were not saved.
   With the 0.1 ns maximum step seeds 1, 2 and 4 all finished (hand runs of the same decks). The runs that
   finished took 129 to 131 s of CPU against 139 to 147 s, because the window covers most of the bench. So steps
   of about the same length in another sequence were enough to lose a run, the margin against the runaway is
   thin even at 0.1 ns, and the pacer was dropped. The cause is in the simulator's binding of the kit's models:
   an OSDI device is always evaluated at the last Newton iterate, with no predicted or restored node voltages
   after a rejected step, so a time point whose Newton solve runs away is never recovered.

Cost of a time point
   With every rppd of the macro bench replaced by a plain resistor in a copy made for profiling (never in the
   product), the load time per Newton iteration did not fall (16.7 against 15.9 ms, macro, tt, sample 1, first
   30 ns, by hand), so the kit's PSP transistors, 3,139 in the macro bench, set the cost of a time point:
   about 4.5 us each per iteration, 3.1 iterations a time point, and 91 % of the CPU time in device loading
   (macro, tt, sample 1, first 450 ns, 7,223 time points of which 910 rejected, by hand). The whole schedule
   took 37,145 time points, 5,904 of them rejected, and 121,425 iterations (macro, tt, sample 1, by hand, with
   its accepted time points written out): 7,618 accepted points in the 551 ns with the array unpowered
   (discharge, preset and release, VDDA under 0.05 V), 9,159 in the 663 ns of the three ramps (VDDA from 0.05 V
   to 0.999·VDD) and 14,463 in the 726 ns with the array powered, 274 ns of them with SAE high. Even if the
   unpowered phases cost nothing and only the write, the read-back and the three start-up reads were kept of the
   powered phases, the ten macro runs would take about 180 core-minutes by themselves (0.062 s of CPU a time
   point, the rate of that run in the sign-off of commit 45fd4c0, and ramps half as long again at ss), since the
   ramps and reads need the short step.

Array benches running past the level they read
   The release and stability schedules end every case at the time that the slowest corner needs (VDDA past 0.3 V,
   and VDDA past 0.9·VDD with every cell resolved), so at the other corners each case ran on for tens of ns with
   the array powered, at the 0.1 ns step. Each release case now stops once VDDA passes 0.32 V and each stability
   power-up once VDDA passes 0.9 of its supply (`stop when`), with the schedule's stop time as the bound; the
   leakage bench ramps a plain power-up from the discharged operating point, where discharge, preset and release
   would move no node. The release run at tt took 597 s of CPU with the same figures to the last digit (worst
   5.5139 mV), the stability runs at ff 630 and 645 s with the same stable_flips (1) and no cell off its rails,
   and the leakage runs at ff 546 and 558 s (1452 and 1506 nA), against 944 to 976 s, 1126 to 1226 s and 821 to
   826 s for those benches in the CI run of commit f914328 (release, tt; stability, ff; leakage, ff; samples 1
   and 2, by `signoff sim`). A first cut kept `linearize` in the stability deck: after a stop, linearize fills
   the rest of the requested time with zeros and puts the last point at the requested end (seen in a small RC
   deck run by hand), so the deck now keeps its 2 ns grid with `option interp`, which writes only what ran.
   In the CI run of commit 95cb0fc every release and stability case stopped at its level, none with a cell off
   its rails, and the three benches took 30, 52 and 20 core-minutes against 48, 78 and 27 (CPU budget document).

Macro bench waiting for VDDA_OK through d_cosim
   The plan has the macro bench wait for VDDA_OK and then two cycles, where the bench waits a fixed count that
   covers the slowest corner, so at ff the macro reads rows for about nine cycles after each power-up's start-up
   word. A player in Verilog, built by Verilator for ngspice's d_cosim, played the same schedule one row a cycle
   and held each ramp's first row until VDDA_OK, with its outputs onto the pins' buffers through dac_bridge
   (100 ps edges) and the end of its table stopping the run. Over the first 120 ns of the macro bench (discharge
   and preset, nothing powered; tt, sample 1, by hand) it took 2,149 time points and 149.4 s of CPU with the clock
   fed to it through adc_bridge, and 2,130 points and 139.1 s with the clock from a digital oscillator, against
   1,571 points and 98.3 s for the PWL sources. Each digital event costs the analog solver extra steps, so the
   player cost about two fifths more per ns everywhere, while waiting could save about a sixth of the ten macro
   runs by an estimate from their first-word times (211 ns at ff to 372 ns at ss, so about nine cycles a power-up
   at ff and one at ss). It was dropped, and the macro bench keeps its PWL sources and the fixed count.

Retention leakage far over its stretch row
   The stretch row allows 400 nA at ff, 85 C, 1.32 V; the leakage bench gives 1452 and 1506 nA (leakage, ff,
   samples 1 and 2, with the operating-point start above). From the ff drain current table the 256 cells alone
   draw about 450 nA (0.53 nA through the pull-down, 0.71 through the pull-up and 0.53 through the access device
   of the low node, whose bitline stays precharged). A copy of the leakage deck with each block on its own 0 V
   source gave, at its operating point with PWR_EN low and the array unpowered (ff, sample 1, by hand), 1073 nA
   for the periphery: 290 in mk_ctrl, 279 in mk_decoder, 166 in the 16 precharge and write drivers, 132 in the
   16 sense amplifiers, 140 in the header (its off switch) and 65 in the skew reference. The transient of that
   copy ran for over half an hour of CPU without finishing, as in the earlier session. The periphery is hundreds
   of gates at the kit's shortest length, each leaking a few nA at ff, 85 C; a longer channel does not help the
   NMOS, whose off current per um rises with length in this kit (3.5 nA at 0.13 um, 10.5 at 0.2 and 37 at 0.5,
   at 0.15 um width in the ff table), and helps the PMOS (4.7, 2.9 and 1.6 nA per um). Three attempts, each on a
   copy of the project run by `signoff sim ... leakage --corner ff` (samples 1 and 2): the cells' pull-ups at
   L = 0.3 um, 1344 and 1402 nA; the wordline drivers' pull-ups at 3.5/0.2 um in place of 2/0.13 um, the same
   on-current by the table, 1380 and 1433 nA; both, 1271 and 1327 nA. None was kept: each is far from 400 nA,
   the first changes the pull-up pair that decides each cell's start-up value, and the second slows the wordline.
   With the cells near 450 nA (330 with the long pull-ups), the periphery would have to leak under about 70 nA,
   a fifteenth of now. The specification puts the precharge, write and skew driver and the row decoder on the
   ungated supply, so they cannot be switched off while the array holds its state, and the plan's pin list has
   no mode for it; the row stays missed with 1452 to 1506 nA as its figure.

Column bench with no supply vector
   The first column_split run (tt, schematic) voided every measure, because the deck saved only the wordlines
   and bitlines and took its half-supply level from v(vdd). v(vdd) is now saved.

Cell rails in pieces
   The first drawn array of 16 cells failed LVS. Each mirrored pair of cells had its own vdda rail, and the eight
   rails met only at the port label. Metal2 straps now run up the column, vdda on the axis and vss as a mirrored
   pair, through the shared rails.

Sense latch strips off the axis
   The first drawn sense amplifier failed LVS (a run of the block alone, by hand, which also lacked its vdd rail),
   and out_blb's NMOS latch strip sat 0.1 um off the mirror position of out_bl's, because its start had been
   worked out by hand. The right strip now starts at the mirror image of the left one's start, and the block
   matches.

Reset gate too close to the wider latch diffusion
   In the strip that holds the resets and the PMOS latch, the 0.40 um latch diffusion ended 0.04 um from the
   0.30 um reset gate beside it, against the 0.07 um of rule Gat.d. A gate beside a wider diffusion is now placed
   0.14 um from its contacts, as in a neck.

Drawn bitline much heavier than its estimate
   The extracted bitline carries 19.1 fF of wiring (BLB 18.9 fF) against the schematic's estimate of 8 fF, most of
   it in the 34 um of metal3 from the array to the input pair. The split from the wordline at half VDD to 100 mV
   is 0.058 to 0.060 ns at tt on the extracted column against 0.019 ns on the schematic without wire loads
   (column_split, tt, samples 1 and 2). It meets its 0.9 ns row at every corner, 0.114 ns at worst (ss, sample 2),
   and the SAE delay of mk_ctrl, which was set against the estimate, is judged by the macro's function and clock
   to read data rows on the extracted column.

Probes of the macro benches on the extracted column
   The first macro run on the extracted column (tt, by hand) warned 'IC on non-existent node' for every sense
   latch, because the extraction is flat and names node hold of instance xsense as xsense_hold, and signoff
   rewrites such names only in lines of the deck itself, not in included fixtures. It was stopped. The fixtures'
   .ic lines, the release bench's saves, the generated cell-node saves and the readout's node names now use the
   extracted names (xcell3_q for node q of cell xcell3).

Model bench saves dropped by delete
   The first model search wrote every node of the deck, about 100 MB a power-up, and took 258 s of CPU (model,
   tt, hand run). In ngspice's control language `delete all` removes the saves as well as the stop points, and
   it was issued before each power-up. The bench now deletes once at each condition and sets the saves and the
   stop again after it.

Model flip points read too early
   The first search read each cell's flip point from a pair of power-ups at the last time point at which every
   node difference was under 0.1 V (VDDA 0.44 to 0.52 V at tt). Power-ups run to full swing with each cell
   0.5 mV either side of its flip point kept the preference of 87 of 100 cells on both sides (hand run, tt,
   sample 1), and the flip points read later were about a tenth larger. The secant zero moves outward while
   the cell regenerates slowly in the ramp. A search that reads later stopped with 'Timestep too small' at the
   first snap with a 0.5 ns step. Open.

Model power-ups run to every cell's resolution
   With each power-up run until every cell had passed 0.1 V, the second enrollment power-up stopped with
   'Timestep too small' at 178.9 ns as the cells far from their flip points snapped within one 0.5 ns step
   (model, tt, hand run, seed 1), the runaway that the 0.1 ns step avoids elsewhere. The power-ups stop
   again once the largest difference passes 0.15 V.

Model search that reads each cell after it resolves
   The waveforms of the model bench (tt, sample 1) show why the early reading is short: the cells near their
   flip points decide one by one between 165 and 195 ns (VDDA 0.56 to 0.75 V), and the zero crossing of a
   pair read at successive times keeps moving until each cell regenerates (0.46 of its final size at 140 ns,
   0.98 at 160 ns, 1.10 at the cell's own reading). A pair read late on one side of a flip point places it too
   close to itself (an error of about 0.27 of the pair's distance), while a pair that straddles it reads it
   within 0.33 mV rms. A search was built with a fine pair at 4 mV either side of the coarse estimate, each run
   continuing until every cell has passed 0.2 V, a third run placed from that pair, and each cell read against
   the run that ended on its other value where the first of the two passes 0.1 V. Power-ups to full swing at
   0.5 mV either side then took opposite values for 56 of 100 cells (13 with the present search), and the
   model gave 52.0 to 58.2 % stable at every corner that finished, with 1.75 to 3.38 % masked error at ff and
   fs. It was not kept. With gear, every run past the first snaps stopped with 'Timestep too small' at 0.5,
   0.25 and 0.2 ns, with either solver, ideal skew resistors, the decoder's hold tied low or no B sources
   (chgtol 1e-16 passed at about twice the CPU): a storage node holds far less charge than chgtol, so no step
   is cut when a cell snaps. Trapezoidal integration ran through at tt, but it stopped at 217.4 ns at ss
   sample 2 with singular-matrix warnings in the header, ss sample 1 took 179.1 s of the 180 s, and the plan
   keeps gear on every transient. The attempts (runs by hand under a working folder, one sample at a time) are
   in the pending row model_search.

Skewed power-ups with one cycle of discharge
   The first sequencer bench (benches/sequencer/run.sh) counted "preset before two cycles of discharge" at
   the second and third power-ups of the enrollment. The sequencer lowered PWR_EN in the first discharge
   cycle, so the macro saw PWR_EN low for one rising edge before PRESET. PWR_EN now falls on the transition
   into discharge, and the model counts the discharge edges before every preset.

Hold repair of the sequencer out of buffers
   The first two flow runs stopped in clock tree synthesis with RSZ-0060 (maximum buffer count) after
   inserting 458 hold buffers for 534 endpoints, with hold margins of 0.1 and 0.02 ns. The clock
   uncertainty of 0.2 ns applied to hold as well as to setup, and the inputs were timed against the ideal
   clock while the registers saw the propagated one (the worst endpoint, enrolling, was the enroll input).
   Hold uncertainty is now 0.05 ns, the port budgets count from the registers' mean clock arrival, and the
   repair runs after the tree with room for 60 % buffers. The repair then found no hold violation, and the
   routed sequencer has 0.064 ns of hold slack at the fast corner.

d_cosim costing two fifths more time points
   The macro bench cut to 300 ns took 3,990 time points and 322.6 s of CPU with PWL sources, and 5,411
   points and 461.7 s with the sequencer through d_cosim (tt, sample 0). ngspice lowers trtol from 7 to 1
   for the whole circuit when a deck holds any XSPICE device ("Reducing trtol to 1 for xspice 'A'
   devices"), which tightens the step control of every PSP device. set xtrtol=7 in the control section
   keeps the macro bench's tolerance: 3,997 points and 305.8 s for the same 300 ns, the same cost per
   nanosecond as the PWL sources. The gear method and the 0.1 ns maximum step are unchanged.

First d_cosim trials
   A three-bit test module compiled without a timescale to t.vvp and named "t.vvp" in sim_args ran without
   an error and left every output at 0 V. Named "t" while only t.vvp existed, the ngspice run hung without
   using CPU and was stopped. Compiled with a timescale of 1 ns to a file t and named "t", it worked: the
   first node of a bridge's list is the top bit of the vector, in both directions. Which of the two changes
   mattered was not tried. The wrapper sets a timescale of 1 ns and is compiled without a suffix, as
   ngspice's own Icarus examples are.

Sequencer-driven macro run over the CPU cap
   The macro bench driven by the sequencer through d_cosim (macro_seq, tt, no mismatch, by hand) ran its three
   power-ups, 16 reads each, and the read-back to 3,050 ns in 4,544.8 s of CPU, against 1,940 ns for the PWL
   schedule and the cap of 2,700 s a macro run. The truncation tolerance was kept at the macro bench's, the next
   discharge overlaps the last row's landing, and the stored rows replace the 32 streamed cycles, and the 15 more
   reads after each power-up still outweigh what the wait on VDDA_OK saves at tt. That run's cell-node figures
   were void, because it started while the column moved to its extracted netlist and saved the schematic's node
   names. With the earlier Verilator player and the d_cosim run at the XSPICE truncation tolerance, this is the
   third attempt. The macro bench keeps its PWL sources at every corner, and the sequencer drives a bench of its
   own at tt (macro_seq), one authentication with every row read through Q, whose response is compared with the
   cell nodes.


Array supply ramp half again as slow on the drawn column
   On the extracted column the macro's VDDA took 298 ns from PWR_EN to 90 % at tt against 194 ns on the schematic
   (macro, tt, sample 1, by hand, against a shortened copy of the schematic bench), and 336 ns to 95 % against
   220 ns. By that ratio ss would have reached 95 % about 480 ns after PWR_EN, after the first read of the fixed
   schedule at 372 ns, and the release cases would not have reached 0.3 V within their bound. The header's ramp
   is a current into the VDDA load, and each drawn column adds 29.0 fF of vdda wiring (20.2 fF of it to vss), 464
   fF over the array against the 0.9 pF that the slew current was set for, while the header bench carried only the
   schematic load. A first CI run of the extracted macro was stopped for this. The slew mirror now has nine input
   units and two output units (2/9 of the reference against 1/7, 1.56 times the current), and the header and
   model benches carry the 464 fF. The header bench then gives 129 (ff, 85 C) to 235 ns (ss, -40 C) from 10 to
   90 %, VDDA_OK at most 298 ns after PWR_EN (ss, -40 C) against the schedule's 339 ns, and a turn-on of 18.8 ns
   at ss, -40 C against 20 ns (header, every corner, by hand).

CI run over its wall time, and a planted fault that could not be counted
   The CI run of commit 897466f, the first to finish with the drawn column, the model, the agreement, the
   sequencer's flow and macro_seq, took 7,072 s against the 100 minutes aimed at and 2 minutes under the
   120-minute limit, and failed: the tap-width fault of mk_skew_ref fails stable_fraction, but that row also
   fails without it (ff, fs and tt sample 2 at code 2), so signoff could not count the catch. The wall time is
   set by the ten macro runs, two rounds on 8 cores (2,598 to 2,821 s of CPU each in the CI run of commit
   819c00c, tt and ff the longest), and by the queue: signoff starts runs in the order of the rows, the locked
   rows first, so macro_seq (about 1,750 s a run) and release (about 710 s) started only after every locked row's
   runs had started (4,709 and 4,572 s into the spec check of the CI run of 819c00c) and ended last. Fixes: the ramp of each power-up has 17 cycles instead of 19, since
   VDDA_OK now comes at most 297.8 ns after PWR_EN (ss, -40 C, header bench by hand at commit 819c00c) against
   339 ns before the header's slew current was raised (1,820 ns a macro run against 1,940); the function_sequencer
   and release_skew_error rows are the first of the project's rows, so their runs are queued right after the
   locked rows' runs (a part of the configuration included before the locked limits was tried in the CI run of
   commit b3dc8d1 to queue them first, and gave nothing, since signoff merges the locked limits first whatever
   the order of the includes); the fault has a pending row while stable_fraction is missed. The CI run of commit b3dc8d1,
   with these fixes, exited 0 after 6,747 s, still over 100 minutes: its macro runs took 2,541 to 2,776 s, only
   about a fiftieth less than before for a schedule a sixteenth shorter (what the cut cycles themselves cost was
   not measured), and the work itself, 777 core-minutes, needs about 97 minutes on 8 cores (CPU budget in the pending list).

Plain power-up straight from the operating point
   To shorten the macro run further, its first power-up (plain) was started from the discharged operating point
   without discharge, preset and release, as the leakage bench does, on the reasoning that in plain mode they
   move no node there. The macro runs with that schedule (17 ramp cycles, 1,660 ns) gave order errors, cells with
   a plain value outside their two skewed values: 5 and 0 at tt, 2 and 1 at ss (macro, tt and ss, samples 1 and
   2, `signoff sim` on a working copy of commit 897466f with that schedule; the tt figures from the post script
   rerun by hand against that schedule, which had been rewritten while the runs finished), and 43 of the 256 plain start-up values at tt
   sample 1 (18 at ss sample 1) differed from the plain power-up with its prelude in the CI run of 819c00c. The
   release does move the nodes: the wordlines fall over about 80 ns while the access devices couple each cell's
   nodes to its wordline, and the cells take that kick before VDDA rises, so a plain value that is compared with
   skewed values must have the same preset and release as they have. The macro keeps the prelude on every
   power-up, as the sequencer runs it. The leakage bench still ramps from the operating point, since it reads no
   start-up value.

Skew error at release on the extracted column: a layout offset in every cell
   On the extracted column the release bench gave 13.3 (tt), 17.6 (ss) and 284.6 mV (ff) against 2.3 mV (CI run
   of commit b3dc8d1), where the schematic gave 5.5, 6.5 and 10.0 mV (CI run of 95cb0fc). The bench has no
   mismatch, and its eight sampled cells all moved alike: in the plain case, whose target is 0, the node
   difference q - qb was 2.7 mV when VDDA passed 0.1 V, 5.0 at 0.2 V and 8.0 at 0.3 V at tt (8.6 at ss), and
   at ff it grew from 2.3 mV at 0.25 V to 16 mV at 0.3 V, and in the skewed cases to full swing (read from that
   run's release waveforms). The extraction shows why: q has 0.224 fF to vdda and 0.198 fF to vss, qb 0.151 and
   0.268 fF, with equal totals (cell 5 of the column). The cross-coupling bars are the drawn cell's one
   asymmetry: q crosses on the upper bar beside the pull-ups' vdda contact and qb on the lower bar beside the
   pull-downs' vss contact, so as VDDA ramps it lifts q about 0.07 fF more than qb, a systematic offset toward 1
   in every cell, and at ff, 85 C, where the cells regenerate before VDDA reaches 0.3 V, they all resolve on it.
   The macro's function is unaffected (0 errors at every corner), but the offset biases every cell's start-up
   the same way: the plain start-up words of that run's macro runs hold 177 to 211 ones of 256 at tt, ss and
   fs, 168 at sf and 124 to 136 at ff. The model, which simulates the schematic cell, does not see it.

   Fix: each storage node now has the same coupling to both rails. Removing shapes one at a time from a
   three-cell extraction showed that the n-well and the pull-ups' vdda contact beside the upper bar, and the
   vss contact beside the lower one, make up the difference, and that moving the well edge within its rules
   changes it by under 0.01 fF, because Magic's fringe from each bar reaches well and substrate alike. A vdda
   finger in Metal1 down from the rail beside qb and a vss finger beside q, both over the well and 0.18 um from
   their nodes, cancel it; their lengths (0.33 and 0.32 um) were set from the extraction, and a twin of the
   vss finger's Metal2 jog on the BLB side keeps the bitlines' neighbours alike (with one jog, BL carried 0.8
   fF more than BLB). Cell 5 now has 0.220 fF to vdda on both nodes and 0.268 and 0.267 fF to vss, and every
   cell is within 0.004 fF of that; BL and BLB carry 19.83 and 19.67 fF. On the extracted column the release
   bench's plain case now ends 0.13 mV from its target at tt, against 8.0 mV before, and release_skew_error is
   7.33 mV at tt (release, tt, `signoff sim` by hand with the first cut of the fingers, which had the single
   jog); the rest of it is the gain loss of the release that the schematic also shows. The macro at tt (by
   hand, same layout) has 0 function errors, 135 and 132 ones in its plain start-up words (samples 1 and 2,
   against 177 and 186) and 109 and 111 stable cells (against 125 and 130, which the offset had inflated), and
   each run took 2,356 to 2,387 s of CPU (2,744 and 2,776 s at tt in the CI run of b3dc8d1, which had eight
   runs side by side, so the figures are not comparable one for one). The CI run of commit 7c97e01, with the
   drawn fingers, confirms it at every corner: 122 to 140 ones of 256 in the plain start-up words, 0 function
   errors, release_skew_error 8.49 (tt), 8.66 (ss) and 284.5 mV (ff, where the cells regenerate on their own
   skew before 0.3 V), and macro runs of 2,287 to 2,589 s.

VDDA_OK later than the ramp cycles allow
   The fingers add 2.7 fF of vdda wiring to each column (31.7 fF), and the header bench, which carries the
   drawn columns' wiring as its load, now gives VDDA_OK 305.4 ns after PWR_EN at ss, -40 C (297.8 ns before; CI
   run of commit 7c97e01). The macro schedule's 17 ramp cycles were sized for VDDA_OK and two cycles more, and
   now leave 1.7 cycles. The macro runs of that CI run still read every word correctly (no late or missed
   reads), with the first word at ss sample 2 one cycle later (352.8 ns). Fix: 18 ramp cycles (360 ns), which
   leave two cycles after 305.4 ns; each macro run grows by three cycles, 60 ns. In the CI run of commit
   9c6b2cc every macro run had 0 function errors, the header bench still gave 305.4 ns, and the first words
   came at the same times as before (211.4 to 352.8 ns), since the macro's own hold logic waits for VDDA_OK.

Model end readings at 85 C on the drawn cell
   With the drawn cell, the model's masked error at ff and fs sample 2 rose to 42.1 and 49.5 % (CI run of commit
   7c97e01). The waveforms of ff sample 2 show the cause in the bench, not in the cells: at 85 C and 1.32 V one
   cell regenerates first, and since every cell is read at the last point where all differences are under 0.1 V,
   the whole run is read at VDDA 0.29 V, against 0.42 V at enrollment, so the hot flip points come out at about
   a third of their enrolled size (drift slopes of -0.43 and -0.70). Each cell must be read at its own
   resolution, which is the open flip-point search of the pending list.

Masked error and stable fraction at ff: cell sizes tried
   At ff the model gives 43.5 to 47.0 % stable and 2.7 to 3.0 % masked error at code 2 (CI run of commit
   b3dc8d1), with a flip spread of 17.5 to 18.6 mV and a drift of 6.4 to 6.7 mV at 85 C. The spread is smaller
   than at ss and sf (21.7 to 22.5 mV), which pointed to the NMOS devices taking a share of the start-up
   decision at fast NMOS corners. Five cell sizings were tried on the schematic cell, each with the model bench
   at ff on a copy of the project (`signoff sim signoff/modest_key.toml model --corner ff --schematic`, samples 1
   and 2, commit 4ad7bf3 with only mk_bitcell changed; the first two runs' folders were reused, so only the
   range of their spread and drift is known):

   .. list-table::
      :header-rows: 1

      * - Change
        - Stable (%)
        - Masked (%)
        - Flip spread (mV)
        - Drift (mV)
      * - pull-down 0.30/0.18 um
        - 42.4, 39.6
        - 2.14, 1.96
        - 16.1 to 16.8
        - 6.9 to 7.0
      * - pull-down 0.40/0.25 um
        - 41.3, 38.4
        - 1.01, 0.57
        - 15.7 to 16.4
        - 6.3 to 7.2
      * - access 0.15/0.18 um
        - 42.4, 39.0
        - 3.43, 10.90
        - 16.8, 15.9
        - 6.7, 8.3
      * - both of the last two
        - 37.3, 33.2
        - 1.21, 1.65
        - 15.1, 14.1
        - 6.1, 6.5
      * - pull-down 0.20/0.13 um
        - 45.0, 42.5
        - 4.79, 5.56
        - 17.7, 17.1
        - 7.7, 8.1

   Every larger or longer NMOS device narrowed the flip spread, so the stable fraction fell further below 50 %,
   while the drift stayed between 6 and 8 mV; the one sizing that brought the masked error near 1 % left 38 to
   41 % stable. A narrower pull-down raised the drift. None was kept. The drift at ff is not set by the NMOS
   sizes alone, and the flip-point reading in the pending list is the next suspect.

   A one-cell deck by hand (schematic devices without mismatch, nodes started from the skew, bitlines held at
   it, VDDA ramped in 200 ns, flip points bisected to 0.02 mV) gave each device's weight in the flip point: a
   10 mV threshold offset on one pull-up moves it by 12.1 to 13.5 mV at tt, ff and fs at all three
   temperatures, but one on a pull-down by 2.5 mV at ff and 27 C and by only 0.6 mV at ff and 85 C (2.7 and
   1.4 mV at fs, 2.8 and 2.1 mV at tt; 3.1 mV at -40 C), and one on an access device by 0.5 mV and 0.1 mV (ss
   and sf at 85 C gave no usable bisection in that deck and are left out). The pull-ups' weight hardly moves
   with temperature; the pull-downs' weight falls by three quarters at fast NMOS when hot, so at ff and fs the
   pull-down mismatch, which widens the flip spread at 27 C, turns into drift at 85 C. At ff the spread needed
   for 50 % stable at code 2 is 20.9 mV (14.1 mV at 0.674 sigma), and the larger pull-down of the table, which
   leaves the spread mostly to the pull-ups, gave 15.7 to 16.4 mV, so the minimum-size pull-ups alone do not
   reach it.

Model against the array once the cell was balanced
   With the rail-balancing fingers, the agreement bench at tt gave a gap of 14.37 and 3.86 points (model 51.1
   and 48.8 % stable, array 36.7 and 44.9 %; `signoff sim ... agreement --corner tt` by hand), over the row's
   10 points at sample 1. The model simulated the schematic cell, whose nodes lack the drawn cell's wiring
   (0.95 fF a node, 0.30 fF of it between q and qb) and whose devices have the kit's default junctions. Before
   the fix the array's offset toward 1 had raised its stable count (125 and 130 cells in the macro runs of the
   CI run of b3dc8d1, 109 and 111 after it), which hid the difference. The model bench now builds its cell from
   the extracted column in its netlist (row 5: the six devices with their drawn junctions and every wiring
   capacitor on q and qb, couplings to the neighbours' nodes sent to vss), and falls back to the schematic
   cell only when the column is a schematic. With it the gap is 9.94 and 5.14 points (model 46.7 and 50.1 %),
   met but close to the limit. A bitline load equal to the extracted BL (19.8 fF in place of 8 fF) changed no
   figure. What still separates the model's 100 cells from the array's 256 is open; with 100 cells the
   model's stable fraction alone varies by a few points from one draw to the next.

Model power-ups resolved and read at each cell's own time
   Every power-up of a search copy of the model bench ran until each cell had resolved, and each cell was read
   from a pair of power-ups at the first point where either difference passed 0.1 V (runs by hand on the
   extracted column's cell, netlists of `signoff sim signoff/modest_key.toml model --corner tt` at commit
   3132b17, the ff header taken from the CI run of commit 7c97e01). Found:

   - Accuracy. At ff sample 2, 85 C and 1.32 V, a resolved pair 4 mV either side of the bench's enrolled flip
     points gave readings that power-ups 1 mV either side of them confirmed (opposite values) for 47 of 100
     cells, against 2 of 100 for the bench's own end reading; its drift spread was 10.7 mV against 22.0 mV and
     its drift slope -0.23 against -0.87. So the masked error of the bench at ff sample 2 (42.1 %) is the
     bench's reading, as the waveforms had shown, and overstates.
   - Stops. A stop on a tree of max and abs B sources over the cells stopped the simulator ('Timestep too
     small') at 222.3 ns at -40 C and 1.08 V with zero skew (tt, sample 1); the same deck without the tree ran
     to 300 ns, and one with smooth sums of the differences did too. But with no B source at all, stopping on
     VDDA and raising the level with `delete` and `resume` until every cell had resolved, the fine pair still
     stopped at 182.0 ns (tt, sample 1, third power-up), at 189.8 ns with a 0.75 ns step, and at 163.9 ns at
     ff sample 2; at -40 C backward Euler (maxord 1), reltol 1e-3, plain resistors for the rppd units and the
     trapezoidal rule all stopped between 206 and 223 ns. In both stops whose waveforms were written out, a
     cell was snapping and its falling node was reaching 0 V at the last accepted point (cell 14's q at
     1.5 mV, and cell 49's qb at -1.8 mV), and Newton failed at every step down to 6e-22 s, so the failure is
     in where the solve starts, not in the step. One NMOS of the cell driven alone through the same crossing
     (1 fF, 200 uA either way) ran through. The cause is the one found for the step pacer (Maximum step of
     0.1 ns only where a cell or latch regenerates, above): a cell that snaps within one 0.5 ns step makes that
     step's Newton solve run away (a B source over the cells saw a node difference of 3e62 V in one such
     solve), and ngspice evaluates the kit's OSDI devices at the last Newton iterate, with no predicted or
     restored node voltages after a rejected step (read in ngspice's OSDI load routine), so every shorter step
     starts from the runaway iterate and fails too. A storage node holds far less charge than chgtol, so the
     truncation error never shortens the step before a snap; chgtol 1e-16 ran through in an earlier hand run
     at about twice the CPU (Model search that reads each cell after it resolves, above).
   - CPU. A resolved power-up takes about 17 s at tt against 14 s for an early one, and a pair at every
     condition makes twelve power-ups, about 1.6 times the bench: some 240 s a run at tt against the 180 s
     aimed at, and the tap-width fault's ten reruns on two cores would add about ten minutes to CI. A 1 ns
     maximum step cut the time points of a power-up by a quarter but not its CPU (143.9 s against 137.6 s,
     whole bench, tt, sample 1), so the cost of a point is in its Newton iterations. Control edges of 1 ns
     in place of 0.1 ns at the fixture's buffers left the time points (542 against 544 in the first power-up)
     and the CPU (197.1 against 196.0 s, two runs side by side) as they were, and the figures within 0.1 point.
     The same bench at tt sample 1 took 137.6 s at 08:30 (`signoff sim`, the two samples side by side) and
     196.0 s three hours later beside one other run, so a run's CPU on this machine moves by more than any of
     these changes.

   - Early reading in two stages. Reading the same end again from power-ups centred on the bench's first end
     reading (ff sample 2, 85 C, 1.32 V; one power-up with the alternating offsets, and a pair), so that no
     cell runs away early, still read the cells at 111 ns, VDDA 0.27 to 0.28 V, against a median of 0.36 V at
     the cells' own readings; power-ups 1 mV either side confirmed 9 and 7 of 100 cells. At 85 C the cells
     decide late in the ramp relative to where the first of them leaves the linear range, so no common
     reading time serves.

   Not kept: the bench keeps its early reading, with the misreading of the hot ends in the pending row
   model_search. Fix, not yet made: the resolved own-time search with chgtol 1e-15 set in its session (A
   charge tolerance that sees the storage nodes, below), once its twelve power-ups fit a CPU budget.

Model noise taken on the schematic cell
   The model bench's cells deck simulated the drawn cell while its noise deck still took the schematic one.
   The noise deck now takes the same cell; at tt sample 1 the node noise at the metastable point is 1.80 mV
   (27 C) and 1.99 mV (85 C) on the drawn cell against 2.34 and 2.58 mV on the schematic one (by hand, the
   netlist of `signoff sim ... model --corner tt` at commit 3132b17), since the drawn nodes carry their wiring
   and junctions.

Release figure at tt: the cells' own gain, not the release's loss
   The pending row and the datasheet put release_skew_error at tt and ss down to the gain loss of the release.
   The release bench also prints each case's node difference at the ramp's start, and in the CI run of commit
   9c6b2cc (release post logs, extracted column, no mismatch) the two corners differ. At ss the difference at
   the ramp's start is 0.87 of the skew at code 15 (58.7 of 67.5 mV) and 0.86 at the datasheet code, and it
   is the same at 0.3 V: the release's gain loss. At tt it is 0.95 of the skew at code 15 (71.3 of 75.0 mV)
   and all of it at codes 0 and 2 (14.2 of 14.1 mV), but by 0.3 V it has grown to 83.5 mV (1.11) and 18.9 mV
   (1.35): in the waveforms of cell 3 of column 12 the difference holds at 13.9 mV until the ramp starts at
   160 ns and then rises with VDDA (14.9 mV at 0.14 V, 17.4 at 0.22 V, 19.0 at 0.30 V), as both nodes are
   lifted by the pull-ups' subthreshold current and the pair already amplifies at tt, 27 C. So at tt the
   figure at 0.3 V measures the cells' own gain before 0.3 V, which the review's check at that level takes
   for skew error; at ff, 85 C the same gain takes the cells all the way before 0.3 V. Not changed: the
   row's level is the review's, and the start figures (release_err_start_mv, 3.73 mV at tt and 8.86 mV at
   ss) show what the release itself leaves.

A charge tolerance that sees the storage nodes, in place of the short step
   With chgtol at 1e-15 C the truncation error shortens the step where a storage node moves, which let both
   reproduced stalls of the model's resolved power-ups run through (above). The same setting with a 0.5 ns
   maximum step was tried by hand on copies of CI run folders of commit 9c6b2cc. The header bench at ss, -40 C
   took 94.2 s of CPU against 180.6 s for its CI deck run beside it, with VDDA_OK at 305.33 against 305.38 ns,
   the turn-on at 19.35 against 19.41 ns and the peak header current within 0.5 %. The macro bench at ss sample
   2 took 2,502 s against 2,685 s in CI (where eight runs shared the machine) and read its start-up word and
   clock to read data as before (2.749 against 2.763 ns), but its enrollment broke: 137 order errors and 2
   missed reads, 139 function errors. So the macro's skewed power-ups still need the 0.1 ns step, as recorded
   for the step pacer, and the setting saves little there; the tt run was stopped after 48 minutes of CPU.
   Nothing changed in the project.

Pins played through d_cosim, each ramp held until VDDA_OK
   The macro and leakage benches now take their pins from a player (benches/player.sv) that ngspice runs in
   Icarus through d_cosim, with the table that benches/stimulus.py writes, and keep the PSP devices' truncation
   tolerance with xtrtol (d_cosim costing two fifths more time points, above). Each ramp is held until the player
   sees VDDA_OK at a falling clock edge, then the clearing access, the read and the cycle that lands its word are
   played, and a ramp never lasts longer than the 20 cycles of the fixed ramp. Three first cuts failed.
   - The 33 outputs went out as one port. ngspice's Icarus shim reads one 32-bit word of a port's value, so in
     a 33-node test deck (by hand) the top bit, the done flag, never reached its node and the others moved by
     one. The leakage runs at ff of that cut spent over 1,100 s of CPU in the shim's step routine (perf on the
     running process) and were stopped. The done flag now has a port of its own.
   - The player kept its own time with Verilog delays. Both macro runs at tt stopped at 1,040 ns, a rising clock
     edge, with 'Error: time reversal (1.04e-06->1.039987738e-06) in Icarus Shim VPI!' (signoff sim, macro, tt,
     samples 1 and 2): ngspice stepped back after Icarus had already run to the edge. The player now moves its
     outputs only on edges of a clock source in the deck, as the sequencer of the macro_seq bench does, and
     passes that clock to the clock pin in the cycles that clock.
   - With outputs on the clock's edges alone, one macro run of ten still printed 'Error: time reversal
     (1.130072e-06->1.130066078e-06) in Icarus Shim VPI!' at a falling edge of the clock (CI run of commit
     67326f6, macro, ss, sample 1), which voids the run, though its post script, run by hand on its waveforms,
     gave the start-up word, mask and figures of the CI run of commit 5057394 with no function error. The shim
     runs Icarus forward to the time of an input event within a step that ngspice may still shorten, and it
     reports any step back of more than one unit of the time precision, then 1 ps. The player now has a
     precision of 1 ns, longer than the 0.1 ns maximum step, so ngspice never steps back past it. Icarus then
     takes an input edge at the next whole nanosecond, so every pin, the clock pin among them, moves about
     0.9 ns after the deck's clock edge (a test deck by hand), the same for all of them. The macro_seq bench
     keeps the 1 ps precision of the sequencer's RTL and has not shown the error in its CI runs.
   In the CI run of commit cb5bf64 the ten macro runs took 2,055 to 2,681 s of CPU against 2,803 to 3,134 s in
   that of commit 5057394, with no function error, the same start-up word in every run and the same mask in
   eight; at ff sample 1 and tt sample 2 one marginal cell's skewed power-up resolved the other way, so the
   stable count moved from 98 to 99 and from 113 to 112. The leakage runs took 459 and 460 s.
   With the delay-timed player the leakage runs at ff stopped at 390 ns against 560 ns and took 563 and 568 s
   of CPU against 834 s in the CI run of commit 5057394, at 1505.3 and 1489.5 nA (signoff sim, leakage, ff,
   samples 1 and 2). A copy of the tt deck of that CI run with the fixed ramp cut to the 13 cycles that tt
   needs ran 1,580 ns in 23,875 time points against 29,795 for the 1,880 ns of the full schedule (macro, tt,
   sample 1, by hand).
