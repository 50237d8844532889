modest-key datasheet
====================

modest-key is a 256-bit SRAM macro on IHP SG13G2 (sg13_lv devices) whose power-up state is the identity key of
a power-management chip. The 16 by 16 array of 6T cells sits on its own supply, VDDA, behind a slew-controlled
PMOS header, and is powered only for the microsecond that an authentication needs. The decoder, the column
drivers, the sense amplifiers and the control stay on the ungated supply VDD, so the wordlines and bitlines are
driven while the array is off.

Each cell's preference is measured in silicon. During enrollment the array powers up three times: plain (both
cell nodes from VSS), skewed toward 0 (Q from VSS, QB from VSK) and skewed toward 1 (the mirror). VSK is the
fraction (c+1)/256 of VDD that the skew code c selects from an rppd string. A cell whose plain start-up value
holds against the opposing skew is marked stable, and only stable cells are used. There is no trim and no fuzzy
extractor; every error figure is raw.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, ground
   * - CLK
     - input
     - clock, 50 MHz; an access starts on the rising edge
   * - CE, WE
     - input
     - access enable, write enable
   * - A[3:0]
     - input
     - row address; a word is one row of 16 cells
   * - D[15:0]
     - input
     - write data
   * - Q[15:0]
     - output
     - read data, held until the next read
   * - PWR_EN
     - input
     - header on; while it is low the array supply is clamped to VSS
   * - VDDA_OK
     - output
     - asserted once VDDA is within 0.05·VDD of VDD
   * - PRESET
     - input
     - with PWR_EN low, opens every wordline and sets the cell nodes to the start point that SKEW_MODE selects;
       ignored while PWR_EN is high
   * - SKEW_MODE[1:0]
     - input
     - 00 plain (BL and BLB at VZ), 01 toward 0 (BL at VZ, BLB at VSK), 10 toward 1 (BL at VSK, BLB at VZ)
   * - SKEW[3:0]
     - input
     - skew code c, VSK = (c+1)·VDD/256
   * - REF_EN
     - input
     - rppd string on; needed only during a skewed preset

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Least
     - Typical
     - Greatest
     - Unit
   * - VDD
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - CLK frequency
     -
     - 50
     - 50
     - MHz

The figures below hold at the five process corners of the sign-off: tt at 1.20 V and 27 C, ss at 1.08 V and
-40 C, ff at 1.32 V and 85 C, sf at 1.08 V and 85 C, and fs at 1.08 V and -40 C, with the resistor and
capacitor corners set worst-case at ss and best-case at ff. Where a row names both temperature ends, it was run
at -40 and 85 C at each of these corners.

Read and write
--------------

Inputs are sampled on the rising edge of CLK and may change at the falling edge. A read starts on the rising
edge: precharge stops, the addressed wordline rises and the bitlines split. The sense enable fires after a delay
chain in the control, each column's StrongARM latch resolves, and a set-reset latch drives Q, which holds the word
until the next read. The wordline falls once the word is latched, and precharge resumes on the falling edge. A
write opens the wordline for the high phase while each column pulls one bitline to VSS.

Accesses are ignored until VDDA_OK. The first access after VDDA_OK only clears the bitline hold state and
precharges, and the next one returns the first word. Writes before VDDA_OK are ignored, because a write during a
preset would load the skew reference of every column.

Power-up
--------

Every power-up, an authentication included, runs the same phases at 50 MHz. The preset is needed because the
high node of a cell stalls near the PMOS threshold when VDDA falls, so a discharge alone does not clear the cell
nodes.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Phase
     - Cycles
     - Pins
   * - discharge
     - 2
     - PWR_EN low; the header's clamp empties VDDA
   * - preset
     - 3
     - PRESET high, SKEW_MODE and SKEW set, REF_EN high for a skewed test; the cell nodes settle to the start
       point through the open wordlines
   * - release
     - 4
     - PRESET low; the wordlines fall over at least 50 ns while the bitlines hold their levels
   * - ramp
     - until VDDA_OK, then 2
     - PWR_EN high; VDDA rises in about 200 ns
   * - clearing access
     - 1
     - CE high; REF_EN may fall; the bitlines are precharged
   * - read
     - 16
     - rows 0 to 15 through Q

Enrollment and authentication
-----------------------------

Enrollment runs the plain power-up, the power-up toward 0 and the power-up toward 1 at the datasheet skew code,
at 27 C and 1.20 V. With tN the start-up value of a cell in test N, the cell is marked stable when t1 = 1 and
t2 = 1, or when t1 = 0 and t3 = 0. The response is t1, and the mask holds the stable marks. An authentication is
one plain power-up whose words are compared with the enrolled response under the mask.

The sequencer (rtl/mk_sequencer.sv) runs these procedures on the macro's clock and streams the words.

.. list-table:: Sequencer ports
   :header-rows: 1
   :widths: 30 12 58

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - the macro's 50 MHz clock; asynchronous reset, active low
   * - enroll, authenticate
     - input
     - start three power-ups or one plain power-up; sampled while idle
   * - keep_power
     - input
     - leaves PWR_EN high after the last read, so that the macro can be used as memory
   * - busy
     - output
     - high from the start to the last word
   * - word[15:0], word_valid, word_is_mask
     - output
     - 16 response words (t1), then after an enrollment 16 mask words, row 0 first and column 0 in bit 0, one
       a cycle with word_valid high
   * - vdda_ok, q[15:0]
     - input
     - the macro's VDDA_OK and Q
   * - ce, a[3:0], pwr_en, preset, skew_mode[1:0], skew[3:0], ref_en
     - output
     - the macro's pins, moved on the falling clock edge; skew is the datasheet code

VDDA_OK passes a two-register synchroniser, and each ramp lasts until it is seen and then two cycles more, so
the first word follows the ramp of the part and not a fixed count. The sequencer therefore reads row 0 at the
seventh rising edge after VDDA_OK, five cycles later than the macro can with CE held high from PWR_EN (its
clearing access at the first edge, row 0 at the second): two synchroniser edges, the edge at which RAMP sees
VDDA_OK and two SETTLE cycles come before the sequencer's clearing access. Q is taken on the falling edge after
each read. The sequencer keeps two bits a cell between power-ups, t1 and the stable mark so far.

The datasheet skew code is 2 (VSK = 3·VDD/256, 14.1 mV at 1.20 V), given once in circuits/datasheet_skew.param.
The start-up error model does not yet find a code that meets both the stable fraction and the masked error at
every corner (see Characteristics).

Characteristics
---------------

Each figure names its source: the model, the schematic with estimated wire loads, or the extracted column (the
macro-level benches simulate the drawn column as extracted, with the schematic decoder, control, header and skew
reference and the estimated wordline, control-line and supply-grid loads). Rows with samples carry the kit's
mismatch with fixed seeds, two samples a corner. The runs are named below the table.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 14 14 18

   * - Quantity
     - Least
     - Greatest
     - Limit
     - Source
     - Run
   * - whole macro: write and read-back, start-up word through Q, enrollment, errors
     - 0
     - 0
     - 0
     - extracted column
     - A
   * - clock to read data
     - 1.402 ns (ff)
     - 2.763 ns (ss)
     - at most 5 ns
     - extracted column
     - A
   * - clock to read data, every corner
     - 1.255 ns (ff)
     - 2.355 ns (ss)
     - at most 5 ns
     - schematic
     - B
   * - PWR_EN to the first valid start-up word, CE held high from PWR_EN
     - 211.4 ns (ff)
     - 352.8 ns (ss)
     - at most 1000 ns
     - extracted column
     - A
   * - read current at 50 MHz, tt, rppd string off
     - 95.3 uA
     - 98.4 uA
     - at most 150 uA
     - extracted column
     - A
   * - read noise margin, worst of 512 cells, 1.08 V, -40 and 85 C
     - 112.4 mV (fs, 85 C)
     - 193.0 mV
     - at least 80 mV
     - schematic cell
     - A
   * - stable cells that change value between 27 C and either end, datasheet code
     - 0
     - 0
     - at most 2
     - extracted column
     - A
   * - bitline split, wordline at half VDD to 100 mV, weakest of 16 cells
     - 0.041 ns (ff)
     - 0.117 ns (ss)
     - at most 0.9 ns
     - extracted column
     - A
   * - VDDA 10 to 90 %
     - 133 ns (ff, 85 C)
     - 242 ns (ss, -40 C)
     - 120 to 300 ns
     - schematic header, drawn columns' vdda wiring as load
     - A
   * - PWR_EN to VDDA at 10 %
     - 5.5 ns
     - 19.4 ns (ss, -40 C)
     - at most 20 ns
     - schematic
     - A
   * - PWR_EN to VDDA_OK
     - 
     - 305.4 ns (ss, -40 C)
     - within the 340 ns after which the macro bench's ramp of at most 20 cycles still holds its clearing access and read
     - schematic header, drawn columns' vdda wiring as load
     - A
   * - stable fraction at code 2
     - 37.0 % (fs)
     - 54.8 % (sf)
     - at least 50 %
     - model, drawn cell
     - A
   * - masked bit error at code 2, -40 to 85 C, 1.08 to 1.32 V
     - 0.009 % (sf)
     - 49.2 % (fs)
     - at most 1 %
     - model, drawn cell
     - A
   * - model against the array, stable fraction, tt
     - 5.01 pp
     - 9.75 pp
     - at most 10 pp
     - model and extracted column
     - A
   * - authentication through the sequencer, tt, errors
     - 0
     - 0
     - 0
     - extracted column, sequencer through d_cosim
     - A
   * - sequencer setup and hold slack, 5 % derate
     - 0.064 ns hold (fast)
     - 4.020 ns setup (slow)
     - at least 0
     - routed sequencer
     - A
   * - write noise margin, worst of 512 cells, sf, 1.08 V, -40 and 85 C
     - 251.7 mV (-40 C)
     - 293.7 mV
     - at least 0
     - schematic cell
     - A
   * - cell node difference against its skew when VDDA crosses 0.3 V, codes 0, 2 and 15, no mismatch
     - 8.49 mV (tt)
     - 284.5 mV (ff)
     - at most 2.3 mV
     - extracted column
     - A
   * - retention leakage, ff, 85 C, 1.32 V (stretch)
     - 1478 nA
     - 1513 nA
     - at most 400 nA
     - schematic
     - A

The masked bit error and the stable fraction miss at ff and fs and at one sample of tt each, and by the model's
code sweep in run A (plot below) no code from 0 to 5 meets both at every corner. The model simulates the drawn
cell, taken from the extracted column. It reads its flip points before they settle, and at 85 C at ff and fs
one cell that runs away early makes it read every cell at a lower VDDA than at enrollment, which is where the
masked errors of 42 and 49 % come from, so these figures are not final; both rows stand open on the pending
list. At ff sample 2, 85 C and 1.32 V, power-ups 1 mV either side of the bench's end readings took opposite
values for 2 of 100 cells, against 47 of 100 for readings of each cell at its own time from resolved power-ups,
which the bench cannot yet afford (design failures). The skew error at release is missed at every corner on
the extracted column: at ss the release keeps 0.87 of the skew, at tt it keeps all of it at codes 0 and 2
(0.95 at code 15) but the cells amplify it by 1.35 at the datasheet code before VDDA reaches 0.3 V, and at ff
they regenerate on it, in its own direction, before 0.3 V (design failures). The drawn cell's earlier offset
toward 1 is gone, since each node now has the same capacitance to both rails: the plain start-up words of run
A hold 122 to 140 ones of 256 at every corner. The retention leakage is a stretch row and is missed.

Runs:

- A: `.ci/run` on a fresh clone of commit 9c6b2cc with an empty HOME, read from its run folders and signoff's
  tables: `signoff run` on signoff/mk_column.toml (SIGNOFF PASS) and on signoff/modest_key.toml (SIGNOFF OPEN,
  every miss on the pending list).
- B: a copy of the macro bench cut after the read-back, on the schematic column with 8 fF a bitline, by hand
  on commit d7a8d6b.

Plots
-----

The plots are written by benches/datasheet_plots.py (`make plots`) from the run folders of the runs named in
their captions.

.. figure:: vdda_ramp.png

   VDDA after PWR_EN at every corner and both temperature ends (run A). The step between 0.4 and 0.85 V is the
   cells of the header bench's array regenerating together, because that bench has no mismatch and every cell
   starts from the same 3 mV offset. The jump at the end is VDDA_OK pulling the switch gate to ground.

.. figure:: flip_points.png

   Cell offsets at 27 C and 1.20 V, in the VSK applied at the skew switches, with the datasheet code's VSK
   marked (run A). A cell outside the dashed lines is marked stable.

.. figure:: code_sweep.png

   Stable fraction and masked bit error against the skew code at every corner, two samples each (run A).
   Masked errors under 1e-4 % are drawn at 1e-4 %.

.. figure:: error_by_end.png

   Masked bit error at code 2 against each end of the temperature and supply range alone (run A). The hot ends
   set the error at the fast-NMOS corners.

.. figure:: mk_column.png

   The drawn column, cells on the left; layout/plot_column.py from build/gds/mk_column.gds.

.. figure:: one_read.png

   One read at each corner, sample 1, on the extracted column: CLK and SAE (dotted) above, and below Q of the
   bit that the macro bench found slowest, on the second read-back, where every bit toggles (run A). The macro
   bench writes that bit at the simulator's own time points; the legend gives the clock to read data.
