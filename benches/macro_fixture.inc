* the macro as its pins see it: kit buffers in front, 10 fF on each output
.include circuits/mk_macro.sp
.include circuits/mk_array.sp
.include circuits/mk_column.sp

* each pin through a kit buffer
xin_clk clk clk_a vio 0 sg13g2_buf_1
xin_ce ce ce_a vio 0 sg13g2_buf_1
xin_we we we_a vio 0 sg13g2_buf_1
xin_a0 a0 a0_a vio 0 sg13g2_buf_1
xin_a1 a1 a1_a vio 0 sg13g2_buf_1
xin_a2 a2 a2_a vio 0 sg13g2_buf_1
xin_a3 a3 a3_a vio 0 sg13g2_buf_1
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
xin_preset preset preset_a vio 0 sg13g2_buf_1
xin_skew_mode0 skew_mode0 skew_mode0_a vio 0 sg13g2_buf_1
xin_skew_mode1 skew_mode1 skew_mode1_a vio 0 sg13g2_buf_1
xin_skew0 skew0 skew0_a vio 0 sg13g2_buf_1
xin_skew1 skew1 skew1_a vio 0 sg13g2_buf_1
xin_skew2 skew2 skew2_a vio 0 sg13g2_buf_1
xin_skew3 skew3 skew3_a vio 0 sg13g2_buf_1
xin_ref_en ref_en ref_en_a vio 0 sg13g2_buf_1

xmacro clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pwr_en vdda_ok preset skew_mode0 skew_mode1 skew0 skew1 skew2 skew3 ref_en vdd 0 mk_macro

* power-up state of the bistables that no input sets at the operating point: the sense amplifiers' output
* latches hold the last word read (0 here), and the control's hold latch starts set. from a symmetric
* operating point they sit metastable, and resolve together at the first edge that disturbs them.
.ic v(xmacro.xarray.xcol0.xsense_hold)=0 v(xmacro.xarray.xcol1.xsense_hold)=0 v(xmacro.xarray.xcol2.xsense_hold)=0 v(xmacro.xarray.xcol3.xsense_hold)=0 v(xmacro.xarray.xcol4.xsense_hold)=0 v(xmacro.xarray.xcol5.xsense_hold)=0 v(xmacro.xarray.xcol6.xsense_hold)=0 v(xmacro.xarray.xcol7.xsense_hold)=0 v(xmacro.xarray.xcol8.xsense_hold)=0 v(xmacro.xarray.xcol9.xsense_hold)=0 v(xmacro.xarray.xcol10.xsense_hold)=0 v(xmacro.xarray.xcol11.xsense_hold)=0 v(xmacro.xarray.xcol12.xsense_hold)=0 v(xmacro.xarray.xcol13.xsense_hold)=0 v(xmacro.xarray.xcol14.xsense_hold)=0 v(xmacro.xarray.xcol15.xsense_hold)=0
.ic v(xmacro.xctrl.hsb)=0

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
