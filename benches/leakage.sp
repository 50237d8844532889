modest-key retention leakage: array powered and holding its start-up state, clock stopped

* supplies: the macro alone on vdd
vdd vdd 0 {vdd}
vio vio 0 {vdd}

* the pins, played through d_cosim from the table that benches/stimulus.py writes; the player holds each ramp
* until it sees VDDA_OK, so a run lasts as long as its corner needs, and at most stop_ns
.include $ROOT/build/leakage/bound.inc

* the player's clock, falling at 10 ns and rising at 20 ns; it passes to the clock pin in the cycles that clock
vtick tick 0 pulse({vdd} 0 10n 0.1n 0.1n 9.9n 20n)
aread [tick vdda_ok] [tick_d vdda_ok_d] read_bridge
.model read_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
aplayer [tick_d vdda_ok_d] [done_d clk_d ce_d we_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d pwr_en_d preset_d skew_mode1_d skew_mode0_d skew3_d skew2_d skew1_d skew0_d ref_en_d] player
.model player d_cosim simulation="ivlng" sim_args=["$ROOT/build/leakage/cosim/player"] delay=10p

* pins move with 100 ps edges into the kit buffers of the fixture
adrive [done_d clk_d ce_d we_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d pwr_en_d preset_d skew_mode1_d skew_mode0_d skew3_d skew2_d skew1_d skew0_d ref_en_d]
+ [done_a clk_a ce_a we_a a3_a a2_a a1_a a0_a d15_a d14_a d13_a d12_a d11_a d10_a d9_a d8_a d7_a d6_a d5_a d4_a d3_a d2_a d1_a d0_a pwr_en_a preset_a skew_mode1_a skew_mode0_a skew3_a skew2_a skew1_a skew0_a ref_en_a] drive_bridge
.model drive_bridge dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=0.1n t_fall=0.1n)
.csparam stop={stop_ns*1e-9}

.include benches/macro_fixture.inc

.save i(vdd) v(xmacro.xarray.vdda) v(done_a)

.control
set xtrtol=7
stop when v(done_a) > 0.6
tran 2n $&stop 0 0.1n
* the last three cycles of the idle stretch, once the clock has stopped
meas tran t_done when v(done_a)=0.6 rise=1
let idle = t_done-60e-9
meas tran i_avg avg i(vdd) from=$&idle to=$&t_done
let i_retention_na = -i_avg*1e9
meas tran vdda_hold find v(xmacro.xarray.vdda) at=$&t_done
print i_retention_na vdda_hold
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
