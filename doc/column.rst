Drawn column
============

The column (mk_column) is drawn by layout/mk_column.py with gdstk and signed off as a block of its own in
signoff/mk_column.toml: zero errors in the kit's KLayout DRC deck, an LVS match by Magic and netgen, and a
capacitance-only extraction, which every macro-level bench simulates in place of the schematic. It is 3.40 um
wide and 86.02 um tall (292.5 um2): sixteen cells (40.3 um), then the skew switches, write pull-downs, precharge,
equaliser and write data latch (22.2 um), then the StrongARM sense amplifier, its set-reset latch and the output
driver (23.3 um).

.. image:: mk_column.png

Matching
--------

Each cell is mirror-symmetric about its vertical axis, so the two pull-ups, which set the start-up value, and
the two pull-downs see the same surroundings, orientation and contact positions. The only asymmetry is the pair
of cross-coupling bars in Metal1, which are of equal length and sit at different heights. The upper bar (q) lies
beside the pull-ups' vdda contact and the n-well, the lower one (qb) beside the pull-downs' vss contact, which
alone gave q 0.073 fF more to vdda than qb and qb 0.070 fF more to vss. Two Metal1 fingers over the well, vdda
beside qb and vss beside q, each 0.18 um from its node, cancel that difference, so that both nodes have the same
capacitance to each rail; the Metal2 jog that takes vss to its finger has a twin on the other side, so BL and BLB
keep the same neighbours. Odd rows are mirrored
about their lower edge and share the vss and vdda rails and their ties. The four skew switches are two identical
strips in one orientation, with the VZ and VSK switches mirrored about each bitline contact. The StrongARM input
pair is a cross-quad of 0.8 um fingers, and the latch, reset, write and precharge strips are mirrored. BL and
BLB run in the same layers to the same depth and cross only at the input pair.

Two departures from the plan remain. The input pair's end dummies are gate poly on field oxide, because a dummy
device needs a contacted diffusion of its own and the 3.40 um pitch has no room for it. The nets beside BL and
BLB differ (the dl spine beside BL, the d_n spine beside BLB), so their wiring differs by 0.8 %, and out_bl and
out_blb of the sense latch differ by 0.43 fF (5.6 %), which adds to the sense amplifier's offset and has not been
simulated on its own.

Schematic and extracted figures
-------------------------------

The schematic figures are those of the schematic column with the estimated bitline load of 8 fF each (runs by
hand on commit d7a8d6b, two samples a corner; the clock to read data from a copy of the macro bench that stops
after the read-back). The extracted column_split figures come from `signoff run signoff/mk_column.toml` in the
CI run of commit 7c97e01, and the extracted clock to read data figures from the macro runs of the same CI run.

.. list-table:: Bitline split, wordline at half VDD to 100 mV, weakest of 16 cells (ns, samples 1 and 2)
   :header-rows: 1

   * - Corner
     - Schematic, 8 fF a bitline
     - Extracted
   * - tt
     - 0.036, 0.036
     - 0.059, 0.062
   * - ss
     - 0.067, 0.067
     - 0.112, 0.117
   * - ff
     - 0.024, 0.024
     - 0.041, 0.042
   * - sf
     - 0.058, 0.058
     - 0.097, 0.101
   * - fs
     - 0.044, 0.043
     - 0.072, 0.074

.. list-table:: Clock to read data (ns, samples 1 and 2)
   :header-rows: 1

   * - Corner
     - Schematic, 8 fF a bitline
     - Extracted column
   * - tt
     - 1.610, 1.615
     - 1.835, 1.853
   * - ss
     - 2.351, 2.355
     - 2.737, 2.763
   * - ff
     - 1.255, 1.258
     - 1.402, 1.416
   * - sf
     - 2.065, 2.072
     - 2.346, 2.373
   * - fs
     - 1.889, 1.894
     - 2.190, 2.211

The capacitances below are those of the same layout, with the rail fingers (`signoff run
signoff/mk_column.toml --only drawn`, by hand on commit 7c97e01). The fingers added 0.74 fF to BL and 0.73 fF
to BLB, which slowed the split by about 3 % and left the clock to read data within 3 ps of the layout before them.

.. list-table:: Extracted wiring capacitance (Magic, capacitance only, coupling counted in full; junctions come from the device models)
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Estimate it replaces
   * - BL
     - 19.83 (11.08 to vss, 2.92 to dl, 0.54 to vdda, 0.54 to blb)
     - 8 fF
   * - BLB
     - 19.67 (7.53 to vss, 3.57 to d_n, 3.06 to vdd, 0.63 to vdda)
     - 8 fF
   * - q and qb of each cell
     - 0.950 to 0.953 (cell 5: q 0.220 to vdda and 0.268 to vss, qb 0.220 and 0.267)
     - none
   * - vdda
     - 31.7 (22.0 to vss)
     - none; the header's ramp was set for the schematic load, see the design failures
   * - StrongARM x1 / x2
     - 2.06 / 2.11
     - none
   * - sense latch out_bl / out_blb
     - 7.86 / 7.43
     - none

The drawn bitline carries about 2.4 times its estimate, most of it in the 34 um of Metal3 from the array to the
input pair, so the split takes about 1.6 times as long. It still meets the column's 0.9 ns row with a wide
margin, because a cell's read current of about 80 uA moves 25 fF by 100 mV in about 30 ps. The clock to read data
grows by 0.15 to 0.41 ns, 2.76 ns at worst against 5 ns.

The locked column_split row lists no corners, so signoff runs its samples at the typical corner alone. The
configuration adds column_split_every_corner, the same limit at the five corners of the column's limits.
