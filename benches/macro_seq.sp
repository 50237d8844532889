modest-key macro driven by its sequencer through d_cosim: authentication, write and read-back

* supplies: the macro alone on vdd
vdd vdd 0 {vdd}
vio vio 0 {vdd}

* the clock is the one pin that the bench drives itself; the first rising edge is at 20 ns
.param level={vdd}
vclk clk_a 0 pulse(0 {level} 20n 0.1n 0.1n 9.9n 20n)

.include benches/macro_fixture.inc
* the sequencer sees the clock after its buffer, and the macro's own outputs
aread [clk vdda_ok q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] [clk_d vdda_ok_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] read_bridge
.model read_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

alogic [clk_d vdda_ok_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+ [done_d ce_d we_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d pwr_en_d preset_d skew_mode1_d skew_mode0_d skew3_d skew2_d skew1_d skew0_d ref_en_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/macro_seq/cosim/macro_seq"] delay=10p

* pins move with 100 ps edges into the kit buffers of the fixture, as the PWL sources of the macro bench do
adrive [done_d ce_d we_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d pwr_en_d preset_d skew_mode1_d skew_mode0_d skew3_d skew2_d skew1_d skew0_d ref_en_d]
+ [done_a ce_a we_a a3_a a2_a a1_a a0_a d15_a d14_a d13_a d12_a d11_a d10_a d9_a d8_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a pwr_en_a preset_a skew_mode1_a skew_mode0_a skew3_a skew2_a skew1_a skew0_a ref_en_a] drive_bridge
.model drive_bridge dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=0.1n t_fall=0.1n)

* the bound on a run whose sequencer never finishes; one authentication ends near 1100 ns at ss
.param stop_ns=1600
.tran 2n {stop_ns*1n} 0 0.1n

* what the post script reads
.include benches/cell_nodes.inc
.save v(vdd) v(clk) v(done_a) v(xmacro.xarray.vdda) i(vdd)

.control
* any XSPICE device drops trtol from 7 to 1 for the whole circuit, about a third more time points;
* keep the truncation tolerance of the macro bench
set xtrtol=7
* the wrapper raises done after the read-back
stop when v(done_a) > 0.6
run
linearize
set wr_singlescale
set wr_vecnames
wrdata macro_seq.dat all
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
