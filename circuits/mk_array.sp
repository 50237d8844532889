* array core: header, skew reference, decoder and columns, driven by mk_ctrl in the macro

.subckt mk_array ck a0 a1 a2 a3 wle preset_g hold pre_n wen sae bl_z bl_s blb_z blb_s d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pwr_en vdda_ok ref_en skew0 skew1 skew2 skew3 vdd vss
xheader pwr_en vdda vdda_ok vdd vss mk_header
xref ref_en skew0 skew1 skew2 skew3 vsk vz vdd vss mk_skew_ref
xdecoder ck a0 a1 a2 a3 wle preset_g hold wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss mk_decoder

* columns
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen d0 bl_z bl_s blb_z blb_s sae vsk vz q0 vdd vdda vss mk_column
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen d1 bl_z bl_s blb_z blb_s sae vsk vz q1 vdd vdda vss mk_column
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen d2 bl_z bl_s blb_z blb_s sae vsk vz q2 vdd vdda vss mk_column
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen d3 bl_z bl_s blb_z blb_s sae vsk vz q3 vdd vdda vss mk_column
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen d4 bl_z bl_s blb_z blb_s sae vsk vz q4 vdd vdda vss mk_column
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen d5 bl_z bl_s blb_z blb_s sae vsk vz q5 vdd vdda vss mk_column
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen d6 bl_z bl_s blb_z blb_s sae vsk vz q6 vdd vdda vss mk_column
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen d7 bl_z bl_s blb_z blb_s sae vsk vz q7 vdd vdda vss mk_column
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen d8 bl_z bl_s blb_z blb_s sae vsk vz q8 vdd vdda vss mk_column
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen d9 bl_z bl_s blb_z blb_s sae vsk vz q9 vdd vdda vss mk_column
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen d10 bl_z bl_s blb_z blb_s sae vsk vz q10 vdd vdda vss mk_column
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen d11 bl_z bl_s blb_z blb_s sae vsk vz q11 vdd vdda vss mk_column
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen d12 bl_z bl_s blb_z blb_s sae vsk vz q12 vdd vdda vss mk_column
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen d13 bl_z bl_s blb_z blb_s sae vsk vz q13 vdd vdda vss mk_column
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen d14 bl_z bl_s blb_z blb_s sae vsk vz q14 vdd vdda vss mk_column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen d15 bl_z bl_s blb_z blb_s sae vsk vz q15 vdd vdda vss mk_column

* estimated wire, wordlines across 16 columns
cwl0 wl0 vss 13f
cwl1 wl1 vss 13f
cwl2 wl2 vss 13f
cwl3 wl3 vss 13f
cwl4 wl4 vss 13f
cwl5 wl5 vss 13f
cwl6 wl6 vss 13f
cwl7 wl7 vss 13f
cwl8 wl8 vss 13f
cwl9 wl9 vss 13f
cwl10 wl10 vss 13f
cwl11 wl11 vss 13f
cwl12 wl12 vss 13f
cwl13 wl13 vss 13f
cwl14 wl14 vss 13f
cwl15 wl15 vss 13f

* estimated wire, control and reference lines across 16 columns
cpre_n pre_n vss 20f
cwen wen vss 20f
csae sae vss 20f
cbl_z bl_z vss 20f
cbl_s bl_s vss 20f
cblb_z blb_z vss 20f
cblb_s blb_s vss 20f
cvsk vsk vss 20f
cvz vz vss 20f

* estimated wire, array supply grid
cvdda vdda vss 300f
.ends
