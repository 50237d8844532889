modest-key macro: power-ups, write and read-back

* supplies: the macro alone on vdd, so its current is the read current
vdd vdd 0 {vdd}
vio vio 0 {vdd}

* the pins, played through d_cosim from the table that benches/stimulus.py writes; the player holds each ramp
* until it sees VDDA_OK, so a run lasts as long as its corner needs, and at most stop_ns
.include $ROOT/build/macro/bound.inc

* the player's clock, falling at 10 ns and rising at 20 ns; it passes to the clock pin in the cycles that clock
vtick tick 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
aread [tick vdda_ok] [tick_d vdda_ok_d] read_bridge
.model read_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
aplayer [tick_d vdda_ok_d] [done_d clk_d ce_d we_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d pwr_en_d preset_d skew_mode1_d skew_mode0_d skew3_d skew2_d skew1_d skew0_d ref_en_d] player
.model player d_cosim simulation="ivlng" sim_args=["$ROOT/build/macro/cosim/player"] delay=10p

* pins move with 100 ps edges into the kit buffers of the fixture
adrive [done_d clk_d ce_d we_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d pwr_en_d preset_d skew_mode1_d skew_mode0_d skew3_d skew2_d skew1_d skew0_d ref_en_d]
+ [done_a clk_a ce_a we_a a3_a a2_a a1_a a0_a d15_a d14_a d13_a d12_a d11_a d10_a d9_a d8_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a pwr_en_a preset_a skew_mode1_a skew_mode0_a skew3_a skew2_a skew1_a skew0_a ref_en_a] drive_bridge
.model drive_bridge dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=0.1n t_fall=0.1n)

.include benches/macro_fixture.inc

.tran 2n {stop_ns*1n} 0 0.1n

* what the post script reads
.include benches/cell_nodes.inc
.save v(done_a) v(vdd) v(clk) v(pwr_en) v(we) v(xmacro.xarray.vdda) v(xmacro.sae) i(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
* any XSPICE device drops trtol from 7 to 1 for the whole circuit; keep the PSP devices' truncation tolerance
set xtrtol=7
stop when v(done_a) > 0.6
run
let t_end_ns = time[length(time)-1]*1e9
print t_end_ns
let half = v(vdd)[0]/2

* clock to read data on the second read-back, where every bit toggles (row 1 holds the inverse of row 0)
meas tran t_readback when v(we)=$&half fall=1
let from = t_readback + 25e-9
let worst = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran tcq$bit trig v(clk) val=$&half td=$&from rise=1 targ v(q$bit) val=$&half td=$&from cross=1
  if tcq$bit > worst
    let worst = tcq$bit
    set slowest = $bit
  end
end
let t_clk_q_ns = worst*1e9
print t_clk_q_ns
echo "slowest_bit = $slowest"

* the slowest bit's read at the simulator's own time points, for the datasheet's plot of one read
set wr_singlescale
set wr_vecnames
wrdata macro_read.dat v(clk) v(xmacro.sae) v(q$slowest)

* running charge, so the post script can average the current exactly
let charge = integ(-i(vdd))
* the waveforms on the 2 ns grid of the transient, scalars left out; past t_end_ns linearize pads with zeros,
* which the post script drops
linearize
wrdata macro.dat all
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
