* the extracted cell of row 5 with one access device missing
.subckt mk_column wl4 wl5 bl blb vdda vss
X1 xcell5_qb xcell5_q vss vss sg13_lv_nmos ad=60.75f pd=0.74u as=65.99999f ps=0.74u w=0.3u l=0.13u pre_layout=0
X2 xcell5_q wl5 bl vss sg13_lv_nmos ad=60.75f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X3 vss xcell5_qb xcell5_q vss sg13_lv_nmos ad=65.99999f pd=0.74u as=60.75f ps=0.74u w=0.3u l=0.13u pre_layout=0
X4 xcell5_qb xcell5_q vdda vdda sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X5 vdda xcell5_qb xcell5_q vdda sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X7 xcell4_qb xcell4_q vss vss sg13_lv_nmos ad=60.75f pd=0.74u as=65.99999f ps=0.74u w=0.3u l=0.13u pre_layout=0
Cw1 vdda xcell5_q 2.2025e-16
Cw2 vss xcell5_qb 2.6679e-16
Cw3 wl4 xcell5_q 1.24e-18
Cw4 xcell5_q xcell5_qb 3.0367e-16
Cw5 xcell4_q xcell4_qb 3.0367e-16
.ends
