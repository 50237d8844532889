Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the
requirements and the plan. Each finding below names the case that failed, how serious it is, what changed, and
the bench or run that covers it. A second reading of the plan added findings 13 and 14. Every bench named here
exists, but the macro and stability benches have not yet finished a run with mismatch, so their checks have
produced no figure yet. `signoff/pending` records which rows are still open.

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
     - An inverter on VDDA cannot trip near 0.9·VDD. Its real trip is near VDD - |Vtp|, so the first rows could
       be read on a partly raised array supply.
     - serious
     - VDDA_OK is taken from the header's own gate, which keeps slewing after the ramp, together with an
       inverter pair on VDDA. It asserts only with VDDA above 0.95·VDD.
     - header bench (vdda_at_ok); macro bench counts a first read with VDDA under 0.95·VDD as a function error
   * - 14
     - The order check t2 <= t1 <= t3 passes when the word read out is wrong or the skew is dead, because such
       faults keep the order.
     - serious
     - Every word read after each power-up is compared with the nodes of its cells just before the read.
     - macro bench (word_node_errors in function_errors); release bench checks the node skew
