Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the
requirements and the plan. Each finding below names the case that failed, how serious it is, what changed, and the
bench or run that covers it. A second reading of the plan added findings 13 and 14, and the review of the first
landing, which ran its failing cases on the landed decks, added findings 15 to 20. A reading of the macro at every
corner against the plans for the drawn column, the model and the sequencer added findings 21 to 25.
`signoff/pending` records which rows are still open.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss, -40 C and 1.08 V a weak pull-down alone must first discharge the whole header gate by one
       threshold, so VDDA starts to move 450 to 940 ns after PWR_EN and the first read meets an unpowered array
       with bitlines at VDD.
     - serious
     - The header gate is pulled fast to one threshold below VDD, stopped by a diode-connected replica PMOS, and
       only then slewed. Accesses wait for VDDA_OK.
     - header bench at every corner (PWR_EN to VDDA 10, 90 and 99 % and to VDDA_OK); macro bench
       t_first_word_ns, with the first word compared with the cell nodes
   * - 2
     - In a plain power-up nothing told the ramp from the reads, so either precharge reached the cell nodes
       during the ramp (in the plain test only) or the skew switches fought the precharge.
     - serious
     - A bitline-hold state, set by PRESET and cleared by the first access after VDDA_OK. Precharge and the skew
       switches are driven break-before-make from one decoded signal.
     - macro bench: i_read_ua with SKEW_MODE back at 00 and i_read_mode01_ua with it left at 01 after a skewed
       power-up; ctrl_timing bench (break-before-make gap)
   * - 3
     - At release the closing access devices inject charge into the shared VSK net behind a few hundred ohms,
       which reverses a skew of a few codes.
     - serious
     - Bitlines stay held through the ramp, wordlines fall over at least 50 ns, and the grounded side goes
       through a matched switch onto VZ. The node difference must stay within 0.5 LSB (2.3 mV) of its target.
     - release bench: Q - QB when VDDA crosses 0.3 V, plain and both skews at codes 0, datasheet and 15
   * - 4
     - At sf, 1.08 V and -40 C a minimum pull-down with a long access device and a short pull-up cannot be
       written.
     - serious
     - Pull-down about twice the access width, access and pull-up at minimum length.
     - write_margin bench on 512 cells at sf, 1.08 V, both temperature ends; function row at sf
   * - 5
     - The kit's mismatch gives a flip-point spread near 20 mV, not 25 to 40 mV, so the planned code marks
       too few cells stable.
     - serious
     - The pull-up pair decides the start-up, the drift budget is a quarter of the spread, and the datasheet
       code is chosen by the model at codes 1 to 2. Enrollment is at 27 C and 1.20 V.
     - model bench (not built yet, listed as pending); stability bench at ss and ff
   * - 6
     - Neither planted circuit fault could fail its row.
     - serious
     - The access devices drawn at the pull-down's width halve the cell ratio; the tap units of the skew
       reference drawn at the wrong width double VSK.
     - planted fault on read_noise_margin, built but not yet failing its row (the margin falls only to 109 mV);
       the skew-reference fault waits for the model. Both are on the pending list
   * - 7
     - The CPU budget summed to 188 of 200 core-minutes on guessed run times.
     - serious
     - The first macro run at tt is timed and the budget table corrected from it; the macro bench is shortened
       first if the total goes over.
     - the first whole macro run at tt took 27.5 minutes for 2.36 us, about four times the plan's 7 minutes;
       the bench was shortened first (see the design failures) and the overrun is on the pending list
   * - 8
     - When VDDA falls the high node of a cell stalls near the PMOS threshold, so a discharge alone does not
       clear the cell.
     - moderate
     - Every power-up, an authentication included, runs the preset.
     - macro bench: the skewed power-ups follow a written checkerboard, and their start-up words are checked
       against t2 <= t1 <= t3
   * - 9
     - A write during preset pulls the shared VSK down for every column.
     - moderate
     - Writes are ignored until VDDA_OK.
     - ctrl_timing bench (no write enable without VDDA_OK)
   * - 10
     - A 100 ohm rppd unit is mostly head resistance, so VSK/VDD moves by several percent between the
       resistor corners.
     - moderate
     - 256 identical minimum units of about 400 ohm, about 12 uA of string current.
     - skew_ref bench at the bcs and wcs resistor corners
   * - 11
     - Node noise was taken per node, not on the difference that decides.
     - minor
     - The model uses the differential noise from .noise at the metastable point.
     - model bench (pending)
   * - 12
     - The reason given for closing the wordlines before the ramp was wrong.
     - minor
     - Corrected: open wordlines clamp both nodes to the bitlines and send the pull-up current of every cell into
       the skew reference.
     - none needed
   * - 13
     - An inverter on VDDA cannot trip near 0.9·VDD. Its real trip is near VDD - \|Vtp\|, so the first rows could
       be read on a partly raised array supply.
     - serious
     - VDDA_OK needs both the header's gate near ground and a detector that compares VDD - VDDA with a PMOS
       diode and sets a latch, so it asserts only with VDDA near VDD.
     - header bench (vdda_at_ok, 0.9996·VDD or more at every corner and both temperature ends); macro bench
       counts a first read with VDDA under 0.95·VDD as a function error (none at tt and ss)
   * - 14
     - The order check t2 <= t1 <= t3 passes when the word read out is wrong or the skew is dead, because such
       faults keep the order.
     - serious
     - Every word read after each power-up is compared with the nodes of its cells just before the read.
     - macro bench (word_node_errors in function_errors); release bench checks the node skew
   * - 15
     - No whole-macro run with mismatch finished: with gear and a 0.5 ns maximum step the runs stopped with
       'timestep too small' at 1522 and 1951 ns at tt, and at other times with every other option set.
     - serious
     - The stop is a Newton runaway where a cell, or a latch, regenerates within one time step that is longer
       than its regeneration time. ngspice keeps iterating a failing time point at least 100 times, and the OSDI
       models start each retry from the last iterate, so the run never recovers. Every transient now has a
       0.1 ns maximum step and reltol is 1e-4 (for the StrongARM latches that regenerate together at a read),
       the bistables that no input sets start from an .ic, the header's detectors have hysteresis and a latch,
       and every node has 1e-13 S to ground, without which the array benches found no operating point at ss,
       -40 C.
     - macro, stability, release, leakage and header benches at every corner and sample of their rows, all
       finished in the CI runs of commits 45fd4c0, f914328 and 95cb0fc
   * - 16
     - A width ratio was taken for a current ratio: the cell's ratio of 2 in width is 1.42 in current at tt, and
       the planted fault (access at the pull-down's width) left 109 mV of read margin at fs against 80 mV.
     - serious
     - Drain current tables by width and length at every corner; every device comment cites them. The fault
       swaps the access and pull-down widths, a current ratio of 0.70.
     - read_noise_margin under the planted fault: 59.25 mV at fs, 85 C, against 112.36 mV clean
   * - 17
     - The release figure of 99.7 to 156 mV was a measuring fault, and the real loss is a gain error: 13 % of the
       skew at code 2 and 16 % at code 15.
     - serious
     - The figure is measured in Python, with tests. VZ comes from a zero string tapped like VSK, so the wordline
       feedthrough is common-mode. A loss of about a tenth of the skew remains, from each cell's own access
       device after cut-off, and the node difference at VDDA = 0.3 V and 0.1 V is printed for every case.
     - release bench at tt, ss and ff, codes 0, datasheet and 15, three modes
   * - 18
     - VDDA rose 10 to 90 % in 80 ns at fs and 215 ns at sf, a spread of 2.7, from a long-channel slew device
       and a detector that ended the slew early at fs.
     - serious
     - An rppd reference sets the current that a replica of the switch sinks through the ramp, and a latched
       VDD - VDDA detector ends it; both detectors have hysteresis. The header bench carries the array's grid.
     - header bench at every corner and both temperature ends (144 to 269 ns in the final CI run)
   * - 19
     - The CPU budget did not close: about 0.35 s of CPU for each ns simulated, and every deck hard-coded its
       stop time.
     - serious
     - Stop times come from the stimulus schedule, one start-up row is read through Q, the ramp waits for
       VDDA_OK at the slowest corner plus two cycles, release cases stop once VDDA passes 0.3 V and stability
       power-ups once it passes 0.9·VDD, the leakage bench ramps from the operating point, stability and
       release drive the array core alone, and every run prints its CPU seconds. The 0.1 ns step costs more
       than these cuts save, so the total is still over 200 core-minutes.
     - per-run CPU seconds of the final CI run, totalled in the CPU budget document: 484 core-minutes, so
       the row is still open
   * - 20
     - The margin decks, the header bench's array and the skew string were hundreds of repeated lines with
       nothing saying how they were made.
     - moderate
     - benches/decks.py writes them, each file says so, and `make decks` rewrites them.
     - unit test that the committed copies equal what the generator writes
   * - 21
     - The drawn column had no limits of its own. A configuration must include the locked limits file of its own
       name, so a configuration of the column could only include the macro's, of kind models, with every macro
       row in it.
     - serious
     - The column has its own locked limits, of kind analog, with the five corners and one row.
     - lock check of `signoff run signoff/mk_column.toml`
   * - 22
     - A column row from the wordline to Q is set by its bench. With the column alone the bench drives SAE, so
       the chosen delay, not the column, sets the figure, and a late SAE can never fail.
     - serious
     - The column's row is its own: from the wordline at half VDD to a 100 mV bitline split, for the weakest of
       the 16 cells, at most 0.9 ns, the plan's share of the clock to read data. The read with mk_ctrl's own
       SAE stays the macro's function row.
     - column_split at every corner on the extracted column
   * - 23
     - The model's skew was in two units. Benches share no results, the release bench runs only at tt, ss and ff
       at their own supply and temperature, a flip point found through the release already holds its loss, so
       a release factor on top counts it twice, and a planted fault reruns only its own row.
     - serious
     - The flip point is found through the real preset, release and ramp and stated in the VSK that the skew
       reference applies; mk_skew_ref is simulated in the model bench itself at 27 C and 1.20 V.
     - model bench; the skew tap width fault failing stable_fraction through the model
   * - 24
     - The model bench would cost hours. One array power-up costs 133 to 184 s of CPU, resolving a drift under
       one code step needs about seven power-ups at each of five conditions, and the fault reruns the row at
       every corner and sample.
     - serious
     - All cells are searched together, each on its own skew source, every power-up stops once the nodes have
       resolved, and a tt run is timed before the rest is built, against 3 minutes of CPU a run.
     - per-run CPU of the model bench and of its fault in the CPU budget document
   * - 25
     - Driving the macro bench from the sequencer exceeds the wall time. Reading all 16 rows after each
       power-up adds about 45 cycles (about 47 % more simulated time) on top of about 40 % more CPU per ns
       through d_cosim, and ten runs in two rounds on 8 cores would pass 100 minutes.
     - serious
     - One absolute cap of 2,700 s of CPU a macro run. The sequencer's wait on VDDA_OK ends fast corners
       early. If three recorded attempts leave the sequencer-driven run over the cap, the macro bench keeps
       stimuli of its own and the sequencer drives a bench of its own at tt, with a pending row that gives the
       CPU figure.
     - per-run CPU in the CPU budget document; the wall time of the CI run
   * - 26
     - The whole run no longer fits its time. The ten macro runs on the extracted column take 2,598 to 2,821 s
       of CPU each, so they need two rounds on 8 cores, and the project's longest rows (macro_seq, release) are
       queued after every locked row, so they end last; the CI run of commit 897466f took 7,072 s against 100
       minutes aimed at and 120 allowed.
     - serious
     - Ramp cycles cut from 19 to 17 by the header's VDDA_OK on the drawn column; the project's two longest rows
       queued right after the locked rows; the plain power-up keeps its preset and release, because the release's wordline fall moves
       the cell nodes (design failures). The macro and leakage benches play their pins through d_cosim and hold
       each ramp only until VDDA_OK, and the model bench starts each power-up from the settled preset. The run now
       fits 100 minutes; its CPU is still over the 200 core-minutes of the budget and stays on the pending list.
     - the CI run of commit cb5bf64: exit 0 after 5,763 s (spec check 5,145 s, faults 529 s), 663
       core-minutes in the CPU budget document
   * - 27
     - The drawn cell leans toward 1. The cross-coupling bars put q beside the pull-ups' vdda contact and the
       n-well and qb beside the pull-downs' vss contact (q 0.224 and qb 0.151 fF to vdda), so every cell takes
       the same offset as VDDA ramps: 177 to 211 ones of 256 in the plain start-up words at tt, ss and fs, and
       release_skew_error 13.3 mV at tt, in the CI run of commit b3dc8d1.
     - serious
     - Two Metal1 fingers over the well, vdda beside qb and vss beside q, sized from the extraction, give both
       nodes 0.220 fF to vdda and 0.267 to 0.268 fF to vss; the model simulates the drawn cell, taken from the
       extracted column, so that it still agrees with the array once the offset is gone (design failures).
     - the CI run of commit 7c97e01: 122 to 140 ones of 256 at every corner, release_skew_error 8.49 mV at tt,
       the model against the array 9.94 and 5.14 points
