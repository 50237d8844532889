* modest-key control
* currents at |vgs| = |vds| = vdd from the id tables of make tables, stacks with every gate on

* input latch, open while ck is low, output inverted
.subckt mk_ctrl_latch d q ck ckb vdd vss
* input gate, 116.9 uA through the nmos and 64.4 through the pmos (id_tt)
xtn d ckb x vss sg13_lv_nmos w=0.3u l=0.13u
xtp d ck x vdd sg13_lv_pmos w=0.3u l=0.13u
* output inverter, drives a few gates
* the delay table's inverter, 47.4 ps into a fan-out of four at tt and 71.7 at ss
xqn q x vss vss sg13_lv_nmos w=0.3u l=0.13u
xqp q x vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* keeper, minimum size, no table applies since it only holds x against leakage
xkn k q vss vss sg13_lv_nmos w=0.15u l=0.13u
xkp k q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
* keeper gate, shut while ck is low so the input never fights the keeper
* no table applies, it passes only the keeper's current
xfn k ck x vss sg13_lv_nmos w=0.15u l=0.13u
xfp k ckb x vdd sg13_lv_pmos w=0.15u l=0.13u
.ends

* delay unit, two inverters, about 0.15 ns at tt
.subckt mk_ctrl_delay a y vdd vss
* long channel for delay per stage, minimum width for little load on the previous stage
* the length sets the time, so no table applies, 45.7 uA down and 26.1 uA up (id_extra_tt)
xn1 m a vss vss sg13_lv_nmos w=0.15u l=0.35u
xp1 m a vdd vdd sg13_lv_pmos w=0.3u l=0.35u
xn2 y m vss vss sg13_lv_nmos w=0.15u l=0.35u
xp2 y m vdd vdd sg13_lv_pmos w=0.3u l=0.35u
.ends

.subckt mk_ctrl clk ce we preset pwr_en vdda_ok skew_mode0 skew_mode1 ck wle wen sae pre_n
+ preset_g hold bl_z bl_s blb_z blb_s vdd vss

* latch clocks, minimum inverters
* the delay table's inverter, 47.4 ps into a fan-out of four at tt and 71.7 at ss, about the load of three latches
xcbn clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u
xcbp clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xcdn clkd clkb vss vss sg13_lv_nmos w=0.3u l=0.13u
xcdp clkd clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* decoder clock, drives the wire to the decoder
* 231.6 uA down (id_tt) and 253.0 up (id_extra_tt), twice the delay table's inverter, 74 ps into 10 fF at tt
xckn ck clkb vss vss sg13_lv_nmos w=0.6u l=0.13u
xckp ck clkb vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* preset request, ignored while pwr_en is high
* the delay table's inverter, 47.4 ps into a fan-out of four at tt and 71.7 at ss
xpen pwr_enb pwr_en vss vss sg13_lv_nmos w=0.3u l=0.13u
xpep pwr_enb pwr_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* nand2, minimum, 89.9 uA down the stack (id_stack_tt) and 127.3 uA up (id_tt), a static request
xsn1 set_n preset n_sn vss sg13_lv_nmos w=0.45u l=0.13u
xsn2 n_sn pwr_enb vss vss sg13_lv_nmos w=0.45u l=0.13u
xsp1 set_n preset vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsp2 set_n pwr_enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* hold state, nand latch in which set wins
* 89.9 uA down each stack (id_stack_tt) and 127.3 uA up (id_tt), and it has the rest of the high phase to flip
xhn1 hs set_n n_hs vss sg13_lv_nmos w=0.45u l=0.13u
xhn2 n_hs hsb vss vss sg13_lv_nmos w=0.45u l=0.13u
xhp1 hs set_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xhp2 hs hsb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xhn3 hsb reset_n n_hsb vss sg13_lv_nmos w=0.45u l=0.13u
xhn4 n_hsb hs vss vss sg13_lv_nmos w=0.45u l=0.13u
xhp3 hsb reset_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xhp4 hsb hs vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* gate capacitors that tip the latch toward hold set while vdd ramps up
* used as capacitors, so no current table applies
xhcp vdd hs vdd vdd sg13_lv_pmos w=1u l=1u
xhcn vss hsb vss vss sg13_lv_nmos w=1u l=1u

* hold buffers, holdb drives about 25 fF (the precharge gate and two nand3)
* 231.6 uA down (id_tt) and 253.0 up (id_extra_tt), twice the delay table's inverter, 74 ps into 10 fF at tt
xhon hold hsb vss vss sg13_lv_nmos w=0.6u l=0.13u
xhop hold hsb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xhbn holdb hs vss vss sg13_lv_nmos w=0.6u l=0.13u
xhbp holdb hs vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* access request, nand3, minimum
* 82.6 uA down the stack (id_stack_tt) and 127.3 uA up (id_tt), settled well before the rising clock
xrn1 acc_d ce n_r1 vss sg13_lv_nmos w=0.6u l=0.13u
xrn2 n_r1 vdda_ok n_r2 vss sg13_lv_nmos w=0.6u l=0.13u
xrn3 n_r2 holdb vss vss sg13_lv_nmos w=0.6u l=0.13u
xrp1 acc_d ce vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrp2 acc_d vdda_ok vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrp3 acc_d holdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* clearing request, nand3, minimum
* 82.6 uA down the stack (id_stack_tt) and 127.3 uA up (id_tt), settled well before the rising clock
xqn1 clr_d ce n_q1 vss sg13_lv_nmos w=0.6u l=0.13u
xqn2 n_q1 vdda_ok n_q2 vss sg13_lv_nmos w=0.6u l=0.13u
xqn3 n_q2 hold vss vss sg13_lv_nmos w=0.6u l=0.13u
xqp1 clr_d ce vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xqp2 clr_d vdda_ok vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xqp3 clr_d hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* access, clear and write latches
xlacc acc_d acc clkd clkb vdd vss mk_ctrl_latch
xlclr clr_d clr clkd clkb vdd vss mk_ctrl_latch
xlwe we web clkd clkb vdd vss mk_ctrl_latch
* we_l, the delay table's inverter, 47.4 ps into a fan-out of four at tt and 71.7 at ss
xwen1 we_l web vss vss sg13_lv_nmos w=0.3u l=0.13u
xwep1 we_l web vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* hold clear in the high phase
* clkd comes after the latches have shut, so the new hold value cannot reach acc this cycle
* 89.9 uA down the stack (id_stack_tt) and 127.3 uA up (id_tt), like the nands of the latch it resets
xcrn1 reset_n clkd n_cr vss sg13_lv_nmos w=0.45u l=0.13u
xcrn2 n_cr clr vss vss sg13_lv_nmos w=0.45u l=0.13u
xcrp1 reset_n clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xcrp2 reset_n clr vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* access phase, active low
* nand3 with clk on top, drives about 30 fF (the precharge gate, ah, wen and sae)
* 313.2 uA down the stack (id_stack_tt, 181.4 at ss) on the clock edge, 2.7 times the delay table's inverter
* that drives 10 fF in 74 ps, and 211.5 uA up for each pmos (id_tt)
xan1 ahn clk n_a1 vss sg13_lv_nmos w=2u l=0.13u
xan2 n_a1 acc n_a2 vss sg13_lv_nmos w=2u l=0.13u
xan3 n_a2 holdb vss vss sg13_lv_nmos w=2u l=0.13u
xap1 ahn clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xap2 ahn acc vdd vdd sg13_lv_pmos w=1u l=0.13u
xap3 ahn holdb vdd vdd sg13_lv_pmos w=1u l=0.13u

* precharge line, off for an access and for hold
* it comes back on only once the skew lines, the wordline and wen are sensed off
* one pullup rises 80 fF (16 x 3 gates and the wire) in about 0.1 ns, 823.7 uA (id_extra_tt, 498.7 at ss)
xpp1 pre_n ahn vdd vdd sg13_lv_pmos w=4u l=0.13u
xpp2 pre_n holdb vdd vdd sg13_lv_pmos w=4u l=0.13u
xpp3 pre_n swoff_d vdd vdd sg13_lv_pmos w=4u l=0.13u
xpp4 pre_n idle_d vdd vdd sg13_lv_pmos w=4u l=0.13u
* the stack turns precharge on in the low phase, which is not critical, 509.4 uA (id_stack_tt)
xpn1 pre_n ahn n_p1 vss sg13_lv_nmos w=4u l=0.13u
xpn2 n_p1 idle_d n_p2 vss sg13_lv_nmos w=4u l=0.13u
xpn3 n_p2 holdb n_p3 vss sg13_lv_nmos w=4u l=0.13u
xpn4 n_p3 swoff_d vss vss sg13_lv_nmos w=4u l=0.13u

* precharge sensed off
* 231.6 uA down (id_tt) and 253.0 up (id_extra_tt) into the write nor3 and the break-before-make chain
xpsn pre_nb pre_n vss vss sg13_lv_nmos w=0.6u l=0.13u
xpsp pre_nb pre_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* access phase, active high, minimum
* the delay table's inverter, 47.4 ps into a fan-out of four at tt and 71.7 at ss
xahn ah ahn vss vss sg13_lv_nmos w=0.3u l=0.13u
xahp ah ahn vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* wordline enable, nand3 of ah, pre_n and killb, and an inverter
* the pre_n device sits next to the output because it arrives last
* 228.0 uA down the stack (id_stack_tt, 130.7 at ss) and 169.6 uA up for each pmos (id_tt) into the 3.5 um inverter
xen1 wle_n pre_n n_e1 vss sg13_lv_nmos w=1.5u l=0.13u
xen2 n_e1 ah n_e2 vss sg13_lv_nmos w=1.5u l=0.13u
xen3 n_e2 killb vss vss sg13_lv_nmos w=1.5u l=0.13u
xep1 wle_n pre_n vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xep2 wle_n ah vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xep3 wle_n killb vdd vdd sg13_lv_pmos w=0.8u l=0.13u
* drives four predecode gates and the sense delay (about 20 fF)
* 519.6 uA up (id_extra_tt, 313.7 at ss) on the rising edge that opens the row, 400.5 uA down (id_tt)
xedn wle wle_n vss vss sg13_lv_nmos w=1u l=0.13u
xedp wle wle_n vdd vdd sg13_lv_pmos w=2.5u l=0.13u

* write enable, nor3 of ahn, web and pre_nb, minimum
* 116.9 uA down for each nmos (id_tt) and 76.4 uA up the stack (id_stack_tt) into the 1.8 um buffer
xwn1 wx ahn vss vss sg13_lv_nmos w=0.3u l=0.13u
xwn2 wx web vss vss sg13_lv_nmos w=0.3u l=0.13u
xwn3 wx pre_nb vss vss sg13_lv_nmos w=0.3u l=0.13u
xwp1 wx pre_nb n_w1 vdd sg13_lv_pmos w=1.2u l=0.13u
xwp2 n_w1 ahn n_w2 vdd sg13_lv_pmos w=1.2u l=0.13u
xwp3 n_w2 web vdd vdd sg13_lv_pmos w=1.2u l=0.13u
* buffer, tapered about 4x into 57 fF (32 write gates and the wire)
* 621.0 uA down and 621.2 up at the output (id_extra_tt), 231.6 and 253.0 in the first stage (id_tt, id_extra_tt)
xwbn wxb wx vss vss sg13_lv_nmos w=0.6u l=0.13u
xwbp wxb wx vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xwdn wen wxb vss vss sg13_lv_nmos w=1.5u l=0.13u
xwdp wen wxb vdd vdd sg13_lv_pmos w=3u l=0.13u

* sense delay from wle
* each mk_ctrl_delay adds about 0.15 ns at tt, so the sae time is set by the number of units here
* their devices' length sets the time, so no table applies
xsd1 wle sd1 vdd vss mk_ctrl_delay
xsd2 sd1 sd2 vdd vss mk_ctrl_delay
xsd3 sd2 sd3 vdd vss mk_ctrl_delay
xsd4 sd3 sd4 vdd vss mk_ctrl_delay

* sense fired, nor latch set by the delayed wle and reset outside the access phase
* 116.9 uA down for each nmos (id_tt) and 98.4 uA up each stack (id_stack_tt)
xfn1 fired ahn vss vss sg13_lv_nmos w=0.3u l=0.13u
xfn2 fired firedb vss vss sg13_lv_nmos w=0.3u l=0.13u
xfp1 fired ahn n_f1 vdd sg13_lv_pmos w=1u l=0.13u
xfp2 n_f1 firedb vdd vdd sg13_lv_pmos w=1u l=0.13u
xfn3 firedb sd4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xfn4 firedb fired vss vss sg13_lv_nmos w=0.3u l=0.13u
xfp3 firedb sd4 n_f2 vdd sg13_lv_pmos w=1u l=0.13u
xfp4 n_f2 fired vdd vdd sg13_lv_pmos w=1u l=0.13u

* sense enable, nor3 of firedb, ahn and we_l
* 126.0 uA up the stack (id_stack_tt, 72.3 at ss) against 116.9 uA down for each nmos (id_tt), even edges
xan4 sx firedb vss vss sg13_lv_nmos w=0.3u l=0.13u
xan5 sx ahn vss vss sg13_lv_nmos w=0.3u l=0.13u
xan6 sx we_l vss vss sg13_lv_nmos w=0.3u l=0.13u
xap4 sx firedb n_s1 vdd sg13_lv_pmos w=2u l=0.13u
xap5 n_s1 ahn n_s2 vdd sg13_lv_pmos w=2u l=0.13u
xap6 n_s2 we_l vdd vdd sg13_lv_pmos w=2u l=0.13u
* buffer, tapered about 4x into 57 fF (16 strongarm tails and the wire)
* 823.7 uA up (id_extra_tt, 498.7 at ss) on the rising sae and 621.0 down, with 315.0 up and 231.6 down
* in the first stage (id_extra_tt, id_tt)
xsbn sxb sx vss vss sg13_lv_nmos w=0.6u l=0.13u
xsbp sxb sx vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xsdn sae sxb vss vss sg13_lv_nmos w=1.5u l=0.13u
xsdp sae sxb vdd vdd sg13_lv_pmos w=4u l=0.13u

* wordline kill on a read, nor2 of firedb and we_l and an inverter
* one gate more than the sae path, so wle falls just after sae rises
* 116.9 uA down for each nmos (id_tt) and 79.0 uA up the stack (id_stack_tt), then the delay table's inverter
xkn1 kill firedb vss vss sg13_lv_nmos w=0.3u l=0.13u
xkn2 kill we_l vss vss sg13_lv_nmos w=0.3u l=0.13u
xkp1 kill firedb n_k1 vdd sg13_lv_pmos w=0.8u l=0.13u
xkp2 n_k1 we_l vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xkn3 killb kill vss vss sg13_lv_nmos w=0.3u l=0.13u
xkp3 killb kill vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* wordline and write sensed off
* after a write, precharge waits until the wordline has closed and the write drivers have let go
* 116.9 uA down for each nmos (id_tt) and 79.0 uA up the stack (id_stack_tt)
xin1 idle wle vss vss sg13_lv_nmos w=0.3u l=0.13u
xin2 idle wen vss vss sg13_lv_nmos w=0.3u l=0.13u
xip1 idle wle n_i1 vdd sg13_lv_pmos w=0.8u l=0.13u
xip2 n_i1 wen vdd vdd sg13_lv_pmos w=0.8u l=0.13u
* three units cover the decoder from wle to the wordline, and their length sets the time, so no table applies
xid1 idle id1 vdd vss mk_ctrl_delay
xid2 id1 id2 vdd vss mk_ctrl_delay
xid3 id2 id3 vdd vss mk_ctrl_delay
* buffer into the 18 fF precharge gate
* 400.5 uA down and 417.6 up at the output (id_tt), after the delay table's inverter
xi1n id3b id3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi1p id3b id3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi2n idle_d id3b vss vss sg13_lv_nmos w=1u l=0.13u
xi2p idle_d id3b vdd vdd sg13_lv_pmos w=2u l=0.13u

* break-before-make, skew lines wait for precharge sensed off
* each mk_ctrl_delay adds about 0.15 ns at tt, set by length, so no table applies
* pre_off is the delay table's inverter, 47.4 ps into a fan-out of four at tt
xbd1 pre_nb bd1 vdd vss mk_ctrl_delay
xbd2 bd1 bd2 vdd vss mk_ctrl_delay
xbd3 bd2 bd3 vdd vss mk_ctrl_delay
xbd4 bd3 bd4 vdd vss mk_ctrl_delay
xbd5 bd4 bd5 vdd vss mk_ctrl_delay
xbd6 bd5 bd6 vdd vss mk_ctrl_delay
xbon pre_off bd6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xbop pre_off bd6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* switch request, nand2 of hold and pre_off and an inverter
* 89.9 uA down the stack (id_stack_tt) and 127.3 uA up (id_tt), then 231.6 down (id_tt) and 253.0 up
* (id_extra_tt) into the four skew line gates
xwsn1 sw_n hold n_ws vss sg13_lv_nmos w=0.45u l=0.13u
xwsn2 n_ws pre_off vss vss sg13_lv_nmos w=0.45u l=0.13u
xwsp1 sw_n hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xwsp2 sw_n pre_off vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xswn sw sw_n vss vss sg13_lv_nmos w=0.6u l=0.13u
xswp sw sw_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* mode inverters, minimum
* the delay table's inverter, 47.4 ps into a fan-out of four at tt and 71.7 at ss
xm0n m0b skew_mode0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xm0p m0b skew_mode0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm1n m1b skew_mode1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xm1p m1b skew_mode1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* skew line gates, nand2 of sw and the mode
* 122.0 uA down the stack (id_stack_tt) against 127.3 uA up (id_tt), even edges into the 3 um driver
xzan1 bl_zn sw n_za vss sg13_lv_nmos w=0.6u l=0.13u
xzan2 n_za m1b vss vss sg13_lv_nmos w=0.6u l=0.13u
xzap1 bl_zn sw vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xzap2 bl_zn m1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsan1 bl_sn sw n_sa vss sg13_lv_nmos w=0.6u l=0.13u
xsan2 n_sa skew_mode1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xsap1 bl_sn sw vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsap2 bl_sn skew_mode1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xzbn1 blb_zn sw n_zb vss sg13_lv_nmos w=0.6u l=0.13u
xzbn2 n_zb m0b vss vss sg13_lv_nmos w=0.6u l=0.13u
xzbp1 blb_zn sw vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xzbp2 blb_zn m0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsbn1 blb_sn sw n_sb vss sg13_lv_nmos w=0.6u l=0.13u
xsbn2 n_sb skew_mode0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xsbp1 blb_sn sw vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsbp2 blb_sn skew_mode0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* skew line drivers, each into about 38 fF (16 switch gates and the wire)
* 400.5 uA down and 417.6 uA up (id_tt), 3.4 times the delay table's inverter, 74 ps into 10 fF at tt
xzad bl_z bl_zn vss vss sg13_lv_nmos w=1u l=0.13u
xzau bl_z bl_zn vdd vdd sg13_lv_pmos w=2u l=0.13u
xsad bl_s bl_sn vss vss sg13_lv_nmos w=1u l=0.13u
xsau bl_s bl_sn vdd vdd sg13_lv_pmos w=2u l=0.13u
xzbd blb_z blb_zn vss vss sg13_lv_nmos w=1u l=0.13u
xzbu blb_z blb_zn vdd vdd sg13_lv_pmos w=2u l=0.13u
xsbd blb_s blb_sn vss vss sg13_lv_nmos w=1u l=0.13u
xsbu blb_s blb_sn vdd vdd sg13_lv_pmos w=2u l=0.13u

* skew lines sensed off, taken from the driven lines themselves
* nor2 pairs, minimum, 116.9 uA down for each nmos (id_tt) and 79.0 uA up the stack (id_stack_tt)
xoan1 off_a bl_z vss vss sg13_lv_nmos w=0.3u l=0.13u
xoan2 off_a bl_s vss vss sg13_lv_nmos w=0.3u l=0.13u
xoap1 off_a bl_z n_oa vdd sg13_lv_pmos w=0.8u l=0.13u
xoap2 n_oa bl_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xobn1 off_b blb_z vss vss sg13_lv_nmos w=0.3u l=0.13u
xobn2 off_b blb_s vss vss sg13_lv_nmos w=0.3u l=0.13u
xobp1 off_b blb_z n_ob vdd sg13_lv_pmos w=0.8u l=0.13u
xobp2 n_ob blb_s vdd vdd sg13_lv_pmos w=0.8u l=0.13u
* nand2 and inverter, minimum
* 89.9 uA down the stack (id_stack_tt) and 127.3 uA up (id_tt), then the delay table's inverter
xonn1 any_on off_a n_on vss sg13_lv_nmos w=0.45u l=0.13u
xonn2 n_on off_b vss vss sg13_lv_nmos w=0.45u l=0.13u
xonp1 any_on off_a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xonp2 any_on off_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xofn swoff any_on vss vss sg13_lv_nmos w=0.3u l=0.13u
xofp swoff any_on vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* break-before-make, precharge waits for the skew lines sensed off
* each mk_ctrl_delay adds about 0.15 ns at tt, set by length, so no table applies
xod1 swoff od1 vdd vss mk_ctrl_delay
xod2 od1 od2 vdd vss mk_ctrl_delay
xod3 od2 od3 vdd vss mk_ctrl_delay
xod4 od3 od4 vdd vss mk_ctrl_delay
xod5 od4 od5 vdd vss mk_ctrl_delay
xod6 od5 od6 vdd vss mk_ctrl_delay
* buffer, the chain is too weak for the 18 fF precharge gate
* 400.5 uA down and 417.6 up at the output (id_tt), against the chain's 45.7 and 26.1 (id_extra_tt)
xo1n od6b od6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xo1p od6b od6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xo2n swoff_d od6b vss vss sg13_lv_nmos w=1u l=0.13u
xo2p swoff_d od6b vdd vdd sg13_lv_pmos w=2u l=0.13u

* gated preset, nor2 of set_n and swoff_d
* the wordlines open only after the skew switches have emptied the bitlines
* 116.9 uA down for each nmos (id_tt) and 79.0 uA up the stack (id_stack_tt)
xgn1 pg set_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xgn2 pg swoff_d vss vss sg13_lv_nmos w=0.3u l=0.13u
xgp1 pg set_n n_g vdd sg13_lv_pmos w=0.8u l=0.13u
xgp2 n_g swoff_d vdd vdd sg13_lv_pmos w=0.8u l=0.13u
* buffer into the decoder wire
* 231.6 uA down (id_tt) and 253.0 up (id_extra_tt) at the output, after the delay table's inverter
xg1n pgb pg vss vss sg13_lv_nmos w=0.3u l=0.13u
xg1p pgb pg vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg2n preset_g pgb vss vss sg13_lv_nmos w=0.6u l=0.13u
xg2p preset_g pgb vdd vdd sg13_lv_pmos w=1.2u l=0.13u

.ends
