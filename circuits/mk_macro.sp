* modest-key macro: 16 by 16 array on the gated supply vdda, everything else on vdd

.subckt mk_macro clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pwr_en vdda_ok preset skew_mode0 skew_mode1 skew0 skew1 skew2 skew3 ref_en vdd vss
xctrl clk ce we preset pwr_en vdda_ok skew_mode0 skew_mode1 ck wle wen sae pre_n preset_g hold bl_z bl_s blb_z blb_s vdd vss mk_ctrl
xarray ck a0 a1 a2 a3 wle preset_g hold pre_n wen sae bl_z bl_s blb_z blb_s d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pwr_en vdda_ok ref_en skew0 skew1 skew2 skew3 vdd vss mk_array
.ends
