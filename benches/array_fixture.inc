* the array core driven as mk_ctrl drives it, each control input through a kit buffer, 10 fF on each output
.include circuits/mk_array.sp
.include circuits/mk_column.sp

* each control input through a kit buffer
xin_ck ck ck_a vio 0 sg13g2_buf_1
xin_a0 a0 a0_a vio 0 sg13g2_buf_1
xin_a1 a1 a1_a vio 0 sg13g2_buf_1
xin_a2 a2 a2_a vio 0 sg13g2_buf_1
xin_a3 a3 a3_a vio 0 sg13g2_buf_1
xin_wle wle wle_a vio 0 sg13g2_buf_1
xin_preset_g preset_g preset_g_a vio 0 sg13g2_buf_1
xin_hold hold hold_a vio 0 sg13g2_buf_1
xin_pre_n pre_n pre_n_a vio 0 sg13g2_buf_1
xin_wen wen wen_a vio 0 sg13g2_buf_1
xin_sae sae sae_a vio 0 sg13g2_buf_1
xin_bl_z bl_z bl_z_a vio 0 sg13g2_buf_1
xin_bl_s bl_s bl_s_a vio 0 sg13g2_buf_1
xin_blb_z blb_z blb_z_a vio 0 sg13g2_buf_1
xin_blb_s blb_s blb_s_a vio 0 sg13g2_buf_1
xin_d0 d0 d0_a vio 0 sg13g2_buf_1
xin_d1 d1 d1_a vio 0 sg13g2_buf_1
xin_d2 d2 d2_a vio 0 sg13g2_buf_1
xin_d3 d3 d3_a vio 0 sg13g2_buf_1
xin_d4 d4 d4_a vio 0 sg13g2_buf_1
xin_d5 d5 d5_a vio 0 sg13g2_buf_1
xin_d6 d6 d6_a vio 0 sg13g2_buf_1
xin_d7 d7 d7_a vio 0 sg13g2_buf_1
xin_d8 d8 d8_a vio 0 sg13g2_buf_1
xin_d9 d9 d9_a vio 0 sg13g2_buf_1
xin_d10 d10 d10_a vio 0 sg13g2_buf_1
xin_d11 d11 d11_a vio 0 sg13g2_buf_1
xin_d12 d12 d12_a vio 0 sg13g2_buf_1
xin_d13 d13 d13_a vio 0 sg13g2_buf_1
xin_d14 d14 d14_a vio 0 sg13g2_buf_1
xin_d15 d15 d15_a vio 0 sg13g2_buf_1
xin_pwr_en pwr_en pwr_en_a vio 0 sg13g2_buf_1
xin_ref_en ref_en ref_en_a vio 0 sg13g2_buf_1
xin_skew0 skew0 skew0_a vio 0 sg13g2_buf_1
xin_skew1 skew1 skew1_a vio 0 sg13g2_buf_1
xin_skew2 skew2 skew2_a vio 0 sg13g2_buf_1
xin_skew3 skew3 skew3_a vio 0 sg13g2_buf_1

xarray ck a0 a1 a2 a3 wle preset_g hold pre_n wen sae bl_z bl_s blb_z blb_s d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pwr_en vdda_ok ref_en skew0 skew1 skew2 skew3 vdd 0 mk_array

* the sense amplifiers' output latches start from the last word read, 0 here.
* from the symmetric operating point all 16 sit metastable and resolve together at the first edge that disturbs
* them, which stopped a run at ff with 'timestep too small'. a nodeset does not hold them there.
.ic v(xarray.xcol0.xsense_hold)=0 v(xarray.xcol1.xsense_hold)=0 v(xarray.xcol2.xsense_hold)=0 v(xarray.xcol3.xsense_hold)=0 v(xarray.xcol4.xsense_hold)=0 v(xarray.xcol5.xsense_hold)=0 v(xarray.xcol6.xsense_hold)=0 v(xarray.xcol7.xsense_hold)=0 v(xarray.xcol8.xsense_hold)=0 v(xarray.xcol9.xsense_hold)=0 v(xarray.xcol10.xsense_hold)=0 v(xarray.xcol11.xsense_hold)=0 v(xarray.xcol12.xsense_hold)=0 v(xarray.xcol13.xsense_hold)=0 v(xarray.xcol14.xsense_hold)=0 v(xarray.xcol15.xsense_hold)=0

* next stage of every output
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cq8 q8 0 10f
cq9 q9 0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f
cok vdda_ok 0 10f
