* written by benches/decks.py; edit the generator, not this file
* array, with the supply grid that mk_array adds to the header's own wire
cgrid vdda 0 300f
* the vdda wiring of the 16 drawn columns, 31.7 ff each in the column's extraction
cwire vdda 0 507f
xcell0_0 bl blb wl0 vdda 0 mk_bitcell
xcell0_1 bl blb wl0 vdda 0 mk_bitcell
xcell0_2 bl blb wl0 vdda 0 mk_bitcell
xcell0_3 bl blb wl0 vdda 0 mk_bitcell
xcell0_4 bl blb wl0 vdda 0 mk_bitcell
xcell0_5 bl blb wl0 vdda 0 mk_bitcell
xcell0_6 bl blb wl0 vdda 0 mk_bitcell
xcell0_7 bl blb wl0 vdda 0 mk_bitcell
xcell0_8 bl blb wl0 vdda 0 mk_bitcell
xcell0_9 bl blb wl0 vdda 0 mk_bitcell
xcell0_10 bl blb wl0 vdda 0 mk_bitcell
xcell0_11 bl blb wl0 vdda 0 mk_bitcell
xcell0_12 bl blb wl0 vdda 0 mk_bitcell
xcell0_13 bl blb wl0 vdda 0 mk_bitcell
xcell0_14 bl blb wl0 vdda 0 mk_bitcell
xcell0_15 bl blb wl0 vdda 0 mk_bitcell
xcell1_0 bl blb 0 vdda 0 mk_bitcell
xcell1_1 bl blb 0 vdda 0 mk_bitcell
xcell1_2 bl blb 0 vdda 0 mk_bitcell
xcell1_3 bl blb 0 vdda 0 mk_bitcell
xcell1_4 bl blb 0 vdda 0 mk_bitcell
xcell1_5 bl blb 0 vdda 0 mk_bitcell
xcell1_6 bl blb 0 vdda 0 mk_bitcell
xcell1_7 bl blb 0 vdda 0 mk_bitcell
xcell1_8 bl blb 0 vdda 0 mk_bitcell
xcell1_9 bl blb 0 vdda 0 mk_bitcell
xcell1_10 bl blb 0 vdda 0 mk_bitcell
xcell1_11 bl blb 0 vdda 0 mk_bitcell
xcell1_12 bl blb 0 vdda 0 mk_bitcell
xcell1_13 bl blb 0 vdda 0 mk_bitcell
xcell1_14 bl blb 0 vdda 0 mk_bitcell
xcell1_15 bl blb 0 vdda 0 mk_bitcell
xcell2_0 bl blb 0 vdda 0 mk_bitcell
xcell2_1 bl blb 0 vdda 0 mk_bitcell
xcell2_2 bl blb 0 vdda 0 mk_bitcell
xcell2_3 bl blb 0 vdda 0 mk_bitcell
xcell2_4 bl blb 0 vdda 0 mk_bitcell
xcell2_5 bl blb 0 vdda 0 mk_bitcell
xcell2_6 bl blb 0 vdda 0 mk_bitcell
xcell2_7 bl blb 0 vdda 0 mk_bitcell
xcell2_8 bl blb 0 vdda 0 mk_bitcell
xcell2_9 bl blb 0 vdda 0 mk_bitcell
xcell2_10 bl blb 0 vdda 0 mk_bitcell
xcell2_11 bl blb 0 vdda 0 mk_bitcell
xcell2_12 bl blb 0 vdda 0 mk_bitcell
xcell2_13 bl blb 0 vdda 0 mk_bitcell
xcell2_14 bl blb 0 vdda 0 mk_bitcell
xcell2_15 bl blb 0 vdda 0 mk_bitcell
xcell3_0 bl blb 0 vdda 0 mk_bitcell
xcell3_1 bl blb 0 vdda 0 mk_bitcell
xcell3_2 bl blb 0 vdda 0 mk_bitcell
xcell3_3 bl blb 0 vdda 0 mk_bitcell
xcell3_4 bl blb 0 vdda 0 mk_bitcell
xcell3_5 bl blb 0 vdda 0 mk_bitcell
xcell3_6 bl blb 0 vdda 0 mk_bitcell
xcell3_7 bl blb 0 vdda 0 mk_bitcell
xcell3_8 bl blb 0 vdda 0 mk_bitcell
xcell3_9 bl blb 0 vdda 0 mk_bitcell
xcell3_10 bl blb 0 vdda 0 mk_bitcell
xcell3_11 bl blb 0 vdda 0 mk_bitcell
xcell3_12 bl blb 0 vdda 0 mk_bitcell
xcell3_13 bl blb 0 vdda 0 mk_bitcell
xcell3_14 bl blb 0 vdda 0 mk_bitcell
xcell3_15 bl blb 0 vdda 0 mk_bitcell
xcell4_0 bl blb 0 vdda 0 mk_bitcell
xcell4_1 bl blb 0 vdda 0 mk_bitcell
xcell4_2 bl blb 0 vdda 0 mk_bitcell
xcell4_3 bl blb 0 vdda 0 mk_bitcell
xcell4_4 bl blb 0 vdda 0 mk_bitcell
xcell4_5 bl blb 0 vdda 0 mk_bitcell
xcell4_6 bl blb 0 vdda 0 mk_bitcell
xcell4_7 bl blb 0 vdda 0 mk_bitcell
xcell4_8 bl blb 0 vdda 0 mk_bitcell
xcell4_9 bl blb 0 vdda 0 mk_bitcell
xcell4_10 bl blb 0 vdda 0 mk_bitcell
xcell4_11 bl blb 0 vdda 0 mk_bitcell
xcell4_12 bl blb 0 vdda 0 mk_bitcell
xcell4_13 bl blb 0 vdda 0 mk_bitcell
xcell4_14 bl blb 0 vdda 0 mk_bitcell
xcell4_15 bl blb 0 vdda 0 mk_bitcell
xcell5_0 bl blb 0 vdda 0 mk_bitcell
xcell5_1 bl blb 0 vdda 0 mk_bitcell
xcell5_2 bl blb 0 vdda 0 mk_bitcell
xcell5_3 bl blb 0 vdda 0 mk_bitcell
xcell5_4 bl blb 0 vdda 0 mk_bitcell
xcell5_5 bl blb 0 vdda 0 mk_bitcell
xcell5_6 bl blb 0 vdda 0 mk_bitcell
xcell5_7 bl blb 0 vdda 0 mk_bitcell
xcell5_8 bl blb 0 vdda 0 mk_bitcell
xcell5_9 bl blb 0 vdda 0 mk_bitcell
xcell5_10 bl blb 0 vdda 0 mk_bitcell
xcell5_11 bl blb 0 vdda 0 mk_bitcell
xcell5_12 bl blb 0 vdda 0 mk_bitcell
xcell5_13 bl blb 0 vdda 0 mk_bitcell
xcell5_14 bl blb 0 vdda 0 mk_bitcell
xcell5_15 bl blb 0 vdda 0 mk_bitcell
xcell6_0 bl blb 0 vdda 0 mk_bitcell
xcell6_1 bl blb 0 vdda 0 mk_bitcell
xcell6_2 bl blb 0 vdda 0 mk_bitcell
xcell6_3 bl blb 0 vdda 0 mk_bitcell
xcell6_4 bl blb 0 vdda 0 mk_bitcell
xcell6_5 bl blb 0 vdda 0 mk_bitcell
xcell6_6 bl blb 0 vdda 0 mk_bitcell
xcell6_7 bl blb 0 vdda 0 mk_bitcell
xcell6_8 bl blb 0 vdda 0 mk_bitcell
xcell6_9 bl blb 0 vdda 0 mk_bitcell
xcell6_10 bl blb 0 vdda 0 mk_bitcell
xcell6_11 bl blb 0 vdda 0 mk_bitcell
xcell6_12 bl blb 0 vdda 0 mk_bitcell
xcell6_13 bl blb 0 vdda 0 mk_bitcell
xcell6_14 bl blb 0 vdda 0 mk_bitcell
xcell6_15 bl blb 0 vdda 0 mk_bitcell
xcell7_0 bl blb 0 vdda 0 mk_bitcell
xcell7_1 bl blb 0 vdda 0 mk_bitcell
xcell7_2 bl blb 0 vdda 0 mk_bitcell
xcell7_3 bl blb 0 vdda 0 mk_bitcell
xcell7_4 bl blb 0 vdda 0 mk_bitcell
xcell7_5 bl blb 0 vdda 0 mk_bitcell
xcell7_6 bl blb 0 vdda 0 mk_bitcell
xcell7_7 bl blb 0 vdda 0 mk_bitcell
xcell7_8 bl blb 0 vdda 0 mk_bitcell
xcell7_9 bl blb 0 vdda 0 mk_bitcell
xcell7_10 bl blb 0 vdda 0 mk_bitcell
xcell7_11 bl blb 0 vdda 0 mk_bitcell
xcell7_12 bl blb 0 vdda 0 mk_bitcell
xcell7_13 bl blb 0 vdda 0 mk_bitcell
xcell7_14 bl blb 0 vdda 0 mk_bitcell
xcell7_15 bl blb 0 vdda 0 mk_bitcell
xcell8_0 bl blb 0 vdda 0 mk_bitcell
xcell8_1 bl blb 0 vdda 0 mk_bitcell
xcell8_2 bl blb 0 vdda 0 mk_bitcell
xcell8_3 bl blb 0 vdda 0 mk_bitcell
xcell8_4 bl blb 0 vdda 0 mk_bitcell
xcell8_5 bl blb 0 vdda 0 mk_bitcell
xcell8_6 bl blb 0 vdda 0 mk_bitcell
xcell8_7 bl blb 0 vdda 0 mk_bitcell
xcell8_8 bl blb 0 vdda 0 mk_bitcell
xcell8_9 bl blb 0 vdda 0 mk_bitcell
xcell8_10 bl blb 0 vdda 0 mk_bitcell
xcell8_11 bl blb 0 vdda 0 mk_bitcell
xcell8_12 bl blb 0 vdda 0 mk_bitcell
xcell8_13 bl blb 0 vdda 0 mk_bitcell
xcell8_14 bl blb 0 vdda 0 mk_bitcell
xcell8_15 bl blb 0 vdda 0 mk_bitcell
xcell9_0 bl blb 0 vdda 0 mk_bitcell
xcell9_1 bl blb 0 vdda 0 mk_bitcell
xcell9_2 bl blb 0 vdda 0 mk_bitcell
xcell9_3 bl blb 0 vdda 0 mk_bitcell
xcell9_4 bl blb 0 vdda 0 mk_bitcell
xcell9_5 bl blb 0 vdda 0 mk_bitcell
xcell9_6 bl blb 0 vdda 0 mk_bitcell
xcell9_7 bl blb 0 vdda 0 mk_bitcell
xcell9_8 bl blb 0 vdda 0 mk_bitcell
xcell9_9 bl blb 0 vdda 0 mk_bitcell
xcell9_10 bl blb 0 vdda 0 mk_bitcell
xcell9_11 bl blb 0 vdda 0 mk_bitcell
xcell9_12 bl blb 0 vdda 0 mk_bitcell
xcell9_13 bl blb 0 vdda 0 mk_bitcell
xcell9_14 bl blb 0 vdda 0 mk_bitcell
xcell9_15 bl blb 0 vdda 0 mk_bitcell
xcell10_0 bl blb 0 vdda 0 mk_bitcell
xcell10_1 bl blb 0 vdda 0 mk_bitcell
xcell10_2 bl blb 0 vdda 0 mk_bitcell
xcell10_3 bl blb 0 vdda 0 mk_bitcell
xcell10_4 bl blb 0 vdda 0 mk_bitcell
xcell10_5 bl blb 0 vdda 0 mk_bitcell
xcell10_6 bl blb 0 vdda 0 mk_bitcell
xcell10_7 bl blb 0 vdda 0 mk_bitcell
xcell10_8 bl blb 0 vdda 0 mk_bitcell
xcell10_9 bl blb 0 vdda 0 mk_bitcell
xcell10_10 bl blb 0 vdda 0 mk_bitcell
xcell10_11 bl blb 0 vdda 0 mk_bitcell
xcell10_12 bl blb 0 vdda 0 mk_bitcell
xcell10_13 bl blb 0 vdda 0 mk_bitcell
xcell10_14 bl blb 0 vdda 0 mk_bitcell
xcell10_15 bl blb 0 vdda 0 mk_bitcell
xcell11_0 bl blb 0 vdda 0 mk_bitcell
xcell11_1 bl blb 0 vdda 0 mk_bitcell
xcell11_2 bl blb 0 vdda 0 mk_bitcell
xcell11_3 bl blb 0 vdda 0 mk_bitcell
xcell11_4 bl blb 0 vdda 0 mk_bitcell
xcell11_5 bl blb 0 vdda 0 mk_bitcell
xcell11_6 bl blb 0 vdda 0 mk_bitcell
xcell11_7 bl blb 0 vdda 0 mk_bitcell
xcell11_8 bl blb 0 vdda 0 mk_bitcell
xcell11_9 bl blb 0 vdda 0 mk_bitcell
xcell11_10 bl blb 0 vdda 0 mk_bitcell
xcell11_11 bl blb 0 vdda 0 mk_bitcell
xcell11_12 bl blb 0 vdda 0 mk_bitcell
xcell11_13 bl blb 0 vdda 0 mk_bitcell
xcell11_14 bl blb 0 vdda 0 mk_bitcell
xcell11_15 bl blb 0 vdda 0 mk_bitcell
xcell12_0 bl blb 0 vdda 0 mk_bitcell
xcell12_1 bl blb 0 vdda 0 mk_bitcell
xcell12_2 bl blb 0 vdda 0 mk_bitcell
xcell12_3 bl blb 0 vdda 0 mk_bitcell
xcell12_4 bl blb 0 vdda 0 mk_bitcell
xcell12_5 bl blb 0 vdda 0 mk_bitcell
xcell12_6 bl blb 0 vdda 0 mk_bitcell
xcell12_7 bl blb 0 vdda 0 mk_bitcell
xcell12_8 bl blb 0 vdda 0 mk_bitcell
xcell12_9 bl blb 0 vdda 0 mk_bitcell
xcell12_10 bl blb 0 vdda 0 mk_bitcell
xcell12_11 bl blb 0 vdda 0 mk_bitcell
xcell12_12 bl blb 0 vdda 0 mk_bitcell
xcell12_13 bl blb 0 vdda 0 mk_bitcell
xcell12_14 bl blb 0 vdda 0 mk_bitcell
xcell12_15 bl blb 0 vdda 0 mk_bitcell
xcell13_0 bl blb 0 vdda 0 mk_bitcell
xcell13_1 bl blb 0 vdda 0 mk_bitcell
xcell13_2 bl blb 0 vdda 0 mk_bitcell
xcell13_3 bl blb 0 vdda 0 mk_bitcell
xcell13_4 bl blb 0 vdda 0 mk_bitcell
xcell13_5 bl blb 0 vdda 0 mk_bitcell
xcell13_6 bl blb 0 vdda 0 mk_bitcell
xcell13_7 bl blb 0 vdda 0 mk_bitcell
xcell13_8 bl blb 0 vdda 0 mk_bitcell
xcell13_9 bl blb 0 vdda 0 mk_bitcell
xcell13_10 bl blb 0 vdda 0 mk_bitcell
xcell13_11 bl blb 0 vdda 0 mk_bitcell
xcell13_12 bl blb 0 vdda 0 mk_bitcell
xcell13_13 bl blb 0 vdda 0 mk_bitcell
xcell13_14 bl blb 0 vdda 0 mk_bitcell
xcell13_15 bl blb 0 vdda 0 mk_bitcell
xcell14_0 bl blb 0 vdda 0 mk_bitcell
xcell14_1 bl blb 0 vdda 0 mk_bitcell
xcell14_2 bl blb 0 vdda 0 mk_bitcell
xcell14_3 bl blb 0 vdda 0 mk_bitcell
xcell14_4 bl blb 0 vdda 0 mk_bitcell
xcell14_5 bl blb 0 vdda 0 mk_bitcell
xcell14_6 bl blb 0 vdda 0 mk_bitcell
xcell14_7 bl blb 0 vdda 0 mk_bitcell
xcell14_8 bl blb 0 vdda 0 mk_bitcell
xcell14_9 bl blb 0 vdda 0 mk_bitcell
xcell14_10 bl blb 0 vdda 0 mk_bitcell
xcell14_11 bl blb 0 vdda 0 mk_bitcell
xcell14_12 bl blb 0 vdda 0 mk_bitcell
xcell14_13 bl blb 0 vdda 0 mk_bitcell
xcell14_14 bl blb 0 vdda 0 mk_bitcell
xcell14_15 bl blb 0 vdda 0 mk_bitcell
xcell15_0 bl blb 0 vdda 0 mk_bitcell
xcell15_1 bl blb 0 vdda 0 mk_bitcell
xcell15_2 bl blb 0 vdda 0 mk_bitcell
xcell15_3 bl blb 0 vdda 0 mk_bitcell
xcell15_4 bl blb 0 vdda 0 mk_bitcell
xcell15_5 bl blb 0 vdda 0 mk_bitcell
xcell15_6 bl blb 0 vdda 0 mk_bitcell
xcell15_7 bl blb 0 vdda 0 mk_bitcell
xcell15_8 bl blb 0 vdda 0 mk_bitcell
xcell15_9 bl blb 0 vdda 0 mk_bitcell
xcell15_10 bl blb 0 vdda 0 mk_bitcell
xcell15_11 bl blb 0 vdda 0 mk_bitcell
xcell15_12 bl blb 0 vdda 0 mk_bitcell
xcell15_13 bl blb 0 vdda 0 mk_bitcell
xcell15_14 bl blb 0 vdda 0 mk_bitcell
xcell15_15 bl blb 0 vdda 0 mk_bitcell

* identical cells would sit at their metastable point through the whole ramp, which no real cell does.
* a 3 mv start offset of alternating sign stands in for mismatch.
.ic v(xcell0_0.q)=3m
.ic v(xcell0_1.qb)=3m
.ic v(xcell0_2.q)=3m
.ic v(xcell0_3.qb)=3m
.ic v(xcell0_4.q)=3m
.ic v(xcell0_5.qb)=3m
.ic v(xcell0_6.q)=3m
.ic v(xcell0_7.qb)=3m
.ic v(xcell0_8.q)=3m
.ic v(xcell0_9.qb)=3m
.ic v(xcell0_10.q)=3m
.ic v(xcell0_11.qb)=3m
.ic v(xcell0_12.q)=3m
.ic v(xcell0_13.qb)=3m
.ic v(xcell0_14.q)=3m
.ic v(xcell0_15.qb)=3m
.ic v(xcell1_0.q)=3m
.ic v(xcell1_1.qb)=3m
.ic v(xcell1_2.q)=3m
.ic v(xcell1_3.qb)=3m
.ic v(xcell1_4.q)=3m
.ic v(xcell1_5.qb)=3m
.ic v(xcell1_6.q)=3m
.ic v(xcell1_7.qb)=3m
.ic v(xcell1_8.q)=3m
.ic v(xcell1_9.qb)=3m
.ic v(xcell1_10.q)=3m
.ic v(xcell1_11.qb)=3m
.ic v(xcell1_12.q)=3m
.ic v(xcell1_13.qb)=3m
.ic v(xcell1_14.q)=3m
.ic v(xcell1_15.qb)=3m
.ic v(xcell2_0.q)=3m
.ic v(xcell2_1.qb)=3m
.ic v(xcell2_2.q)=3m
.ic v(xcell2_3.qb)=3m
.ic v(xcell2_4.q)=3m
.ic v(xcell2_5.qb)=3m
.ic v(xcell2_6.q)=3m
.ic v(xcell2_7.qb)=3m
.ic v(xcell2_8.q)=3m
.ic v(xcell2_9.qb)=3m
.ic v(xcell2_10.q)=3m
.ic v(xcell2_11.qb)=3m
.ic v(xcell2_12.q)=3m
.ic v(xcell2_13.qb)=3m
.ic v(xcell2_14.q)=3m
.ic v(xcell2_15.qb)=3m
.ic v(xcell3_0.q)=3m
.ic v(xcell3_1.qb)=3m
.ic v(xcell3_2.q)=3m
.ic v(xcell3_3.qb)=3m
.ic v(xcell3_4.q)=3m
.ic v(xcell3_5.qb)=3m
.ic v(xcell3_6.q)=3m
.ic v(xcell3_7.qb)=3m
.ic v(xcell3_8.q)=3m
.ic v(xcell3_9.qb)=3m
.ic v(xcell3_10.q)=3m
.ic v(xcell3_11.qb)=3m
.ic v(xcell3_12.q)=3m
.ic v(xcell3_13.qb)=3m
.ic v(xcell3_14.q)=3m
.ic v(xcell3_15.qb)=3m
.ic v(xcell4_0.q)=3m
.ic v(xcell4_1.qb)=3m
.ic v(xcell4_2.q)=3m
.ic v(xcell4_3.qb)=3m
.ic v(xcell4_4.q)=3m
.ic v(xcell4_5.qb)=3m
.ic v(xcell4_6.q)=3m
.ic v(xcell4_7.qb)=3m
.ic v(xcell4_8.q)=3m
.ic v(xcell4_9.qb)=3m
.ic v(xcell4_10.q)=3m
.ic v(xcell4_11.qb)=3m
.ic v(xcell4_12.q)=3m
.ic v(xcell4_13.qb)=3m
.ic v(xcell4_14.q)=3m
.ic v(xcell4_15.qb)=3m
.ic v(xcell5_0.q)=3m
.ic v(xcell5_1.qb)=3m
.ic v(xcell5_2.q)=3m
.ic v(xcell5_3.qb)=3m
.ic v(xcell5_4.q)=3m
.ic v(xcell5_5.qb)=3m
.ic v(xcell5_6.q)=3m
.ic v(xcell5_7.qb)=3m
.ic v(xcell5_8.q)=3m
.ic v(xcell5_9.qb)=3m
.ic v(xcell5_10.q)=3m
.ic v(xcell5_11.qb)=3m
.ic v(xcell5_12.q)=3m
.ic v(xcell5_13.qb)=3m
.ic v(xcell5_14.q)=3m
.ic v(xcell5_15.qb)=3m
.ic v(xcell6_0.q)=3m
.ic v(xcell6_1.qb)=3m
.ic v(xcell6_2.q)=3m
.ic v(xcell6_3.qb)=3m
.ic v(xcell6_4.q)=3m
.ic v(xcell6_5.qb)=3m
.ic v(xcell6_6.q)=3m
.ic v(xcell6_7.qb)=3m
.ic v(xcell6_8.q)=3m
.ic v(xcell6_9.qb)=3m
.ic v(xcell6_10.q)=3m
.ic v(xcell6_11.qb)=3m
.ic v(xcell6_12.q)=3m
.ic v(xcell6_13.qb)=3m
.ic v(xcell6_14.q)=3m
.ic v(xcell6_15.qb)=3m
.ic v(xcell7_0.q)=3m
.ic v(xcell7_1.qb)=3m
.ic v(xcell7_2.q)=3m
.ic v(xcell7_3.qb)=3m
.ic v(xcell7_4.q)=3m
.ic v(xcell7_5.qb)=3m
.ic v(xcell7_6.q)=3m
.ic v(xcell7_7.qb)=3m
.ic v(xcell7_8.q)=3m
.ic v(xcell7_9.qb)=3m
.ic v(xcell7_10.q)=3m
.ic v(xcell7_11.qb)=3m
.ic v(xcell7_12.q)=3m
.ic v(xcell7_13.qb)=3m
.ic v(xcell7_14.q)=3m
.ic v(xcell7_15.qb)=3m
.ic v(xcell8_0.q)=3m
.ic v(xcell8_1.qb)=3m
.ic v(xcell8_2.q)=3m
.ic v(xcell8_3.qb)=3m
.ic v(xcell8_4.q)=3m
.ic v(xcell8_5.qb)=3m
.ic v(xcell8_6.q)=3m
.ic v(xcell8_7.qb)=3m
.ic v(xcell8_8.q)=3m
.ic v(xcell8_9.qb)=3m
.ic v(xcell8_10.q)=3m
.ic v(xcell8_11.qb)=3m
.ic v(xcell8_12.q)=3m
.ic v(xcell8_13.qb)=3m
.ic v(xcell8_14.q)=3m
.ic v(xcell8_15.qb)=3m
.ic v(xcell9_0.q)=3m
.ic v(xcell9_1.qb)=3m
.ic v(xcell9_2.q)=3m
.ic v(xcell9_3.qb)=3m
.ic v(xcell9_4.q)=3m
.ic v(xcell9_5.qb)=3m
.ic v(xcell9_6.q)=3m
.ic v(xcell9_7.qb)=3m
.ic v(xcell9_8.q)=3m
.ic v(xcell9_9.qb)=3m
.ic v(xcell9_10.q)=3m
.ic v(xcell9_11.qb)=3m
.ic v(xcell9_12.q)=3m
.ic v(xcell9_13.qb)=3m
.ic v(xcell9_14.q)=3m
.ic v(xcell9_15.qb)=3m
.ic v(xcell10_0.q)=3m
.ic v(xcell10_1.qb)=3m
.ic v(xcell10_2.q)=3m
.ic v(xcell10_3.qb)=3m
.ic v(xcell10_4.q)=3m
.ic v(xcell10_5.qb)=3m
.ic v(xcell10_6.q)=3m
.ic v(xcell10_7.qb)=3m
.ic v(xcell10_8.q)=3m
.ic v(xcell10_9.qb)=3m
.ic v(xcell10_10.q)=3m
.ic v(xcell10_11.qb)=3m
.ic v(xcell10_12.q)=3m
.ic v(xcell10_13.qb)=3m
.ic v(xcell10_14.q)=3m
.ic v(xcell10_15.qb)=3m
.ic v(xcell11_0.q)=3m
.ic v(xcell11_1.qb)=3m
.ic v(xcell11_2.q)=3m
.ic v(xcell11_3.qb)=3m
.ic v(xcell11_4.q)=3m
.ic v(xcell11_5.qb)=3m
.ic v(xcell11_6.q)=3m
.ic v(xcell11_7.qb)=3m
.ic v(xcell11_8.q)=3m
.ic v(xcell11_9.qb)=3m
.ic v(xcell11_10.q)=3m
.ic v(xcell11_11.qb)=3m
.ic v(xcell11_12.q)=3m
.ic v(xcell11_13.qb)=3m
.ic v(xcell11_14.q)=3m
.ic v(xcell11_15.qb)=3m
.ic v(xcell12_0.q)=3m
.ic v(xcell12_1.qb)=3m
.ic v(xcell12_2.q)=3m
.ic v(xcell12_3.qb)=3m
.ic v(xcell12_4.q)=3m
.ic v(xcell12_5.qb)=3m
.ic v(xcell12_6.q)=3m
.ic v(xcell12_7.qb)=3m
.ic v(xcell12_8.q)=3m
.ic v(xcell12_9.qb)=3m
.ic v(xcell12_10.q)=3m
.ic v(xcell12_11.qb)=3m
.ic v(xcell12_12.q)=3m
.ic v(xcell12_13.qb)=3m
.ic v(xcell12_14.q)=3m
.ic v(xcell12_15.qb)=3m
.ic v(xcell13_0.q)=3m
.ic v(xcell13_1.qb)=3m
.ic v(xcell13_2.q)=3m
.ic v(xcell13_3.qb)=3m
.ic v(xcell13_4.q)=3m
.ic v(xcell13_5.qb)=3m
.ic v(xcell13_6.q)=3m
.ic v(xcell13_7.qb)=3m
.ic v(xcell13_8.q)=3m
.ic v(xcell13_9.qb)=3m
.ic v(xcell13_10.q)=3m
.ic v(xcell13_11.qb)=3m
.ic v(xcell13_12.q)=3m
.ic v(xcell13_13.qb)=3m
.ic v(xcell13_14.q)=3m
.ic v(xcell13_15.qb)=3m
.ic v(xcell14_0.q)=3m
.ic v(xcell14_1.qb)=3m
.ic v(xcell14_2.q)=3m
.ic v(xcell14_3.qb)=3m
.ic v(xcell14_4.q)=3m
.ic v(xcell14_5.qb)=3m
.ic v(xcell14_6.q)=3m
.ic v(xcell14_7.qb)=3m
.ic v(xcell14_8.q)=3m
.ic v(xcell14_9.qb)=3m
.ic v(xcell14_10.q)=3m
.ic v(xcell14_11.qb)=3m
.ic v(xcell14_12.q)=3m
.ic v(xcell14_13.qb)=3m
.ic v(xcell14_14.q)=3m
.ic v(xcell14_15.qb)=3m
.ic v(xcell15_0.q)=3m
.ic v(xcell15_1.qb)=3m
.ic v(xcell15_2.q)=3m
.ic v(xcell15_3.qb)=3m
.ic v(xcell15_4.q)=3m
.ic v(xcell15_5.qb)=3m
.ic v(xcell15_6.q)=3m
.ic v(xcell15_7.qb)=3m
.ic v(xcell15_8.q)=3m
.ic v(xcell15_9.qb)=3m
.ic v(xcell15_10.q)=3m
.ic v(xcell15_11.qb)=3m
.ic v(xcell15_12.q)=3m
.ic v(xcell15_13.qb)=3m
.ic v(xcell15_14.q)=3m
.ic v(xcell15_15.qb)=3m
