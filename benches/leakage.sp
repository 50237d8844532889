modest-key retention leakage: array powered and holding its start-up state, clock stopped

* supplies: the macro alone on vdd
vdd vdd 0 {vdd}
vio vio 0 {vdd}

* input vectors, made by benches/stimulus.py
.model stimulus d_source(input_file="$ROOT/build/leakage/stimulus.txt")
astimulus [clk_d ce_d we_d a0_d a1_d a2_d a3_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d d13_d d14_d d15_d pwr_en_d preset_d skew_mode0_d skew_mode1_d skew0_d skew1_d skew2_d skew3_d ref_en_d] stimulus
.model edges dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
aedges [clk_d ce_d we_d a0_d a1_d a2_d a3_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d d13_d d14_d d15_d pwr_en_d preset_d skew_mode0_d skew_mode1_d skew0_d skew1_d skew2_d skew3_d ref_en_d] [clk_a ce_a we_a a0_a a1_a a2_a a3_a d0_a d1_a d2_a d3_a d4_a d5_a d6_a d7_a d8_a d9_a d10_a d11_a d12_a d13_a d14_a d15_a pwr_en_a preset_a skew_mode0_a skew_mode1_a skew0_a skew1_a skew2_a skew3_a ref_en_a] edges

.include benches/macro_fixture.inc

.tran 2n 980n
.save i(vdd) v(xmacro.vdda)

.control
run
meas tran i_avg avg i(vdd) from=760n to=960n
let i_retention_na = -i_avg*1e9
meas tran vdda_hold find v(xmacro.vdda) at=960n
print i_retention_na vdda_hold
.endc
.end
