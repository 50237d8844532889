* modest-key row decoder
* currents at |vgs| = |vds| = vdd from the id tables of make tables, stacks with every gate on

* delay unit, two inverters, about 0.3 ns at tt
.subckt mk_decoder_delay a y vdd vss
* long channel for delay per stage, so no table applies, 35.4 uA down and 19.3 uA up (id_tt)
xn1 m a vss vss sg13_lv_nmos w=0.15u l=0.5u
xp1 m a vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xn2 y m vss vss sg13_lv_nmos w=0.15u l=0.5u
xp2 y m vdd vdd sg13_lv_pmos w=0.3u l=0.5u
.ends

* address latch
.subckt mk_decoder_latch d q ck ckb vdd vss
* input gate, open while ckb is high, 116.9 uA through the nmos and 64.4 through the pmos (id_tt)
xtn d ckb x vss sg13_lv_nmos w=0.3u l=0.13u
xtp d ck x vdd sg13_lv_pmos w=0.3u l=0.13u
* output inverter, drives two predecode gates and an inverter
* the delay table's inverter, 47.4 ps into a fan-out of four at tt and 71.7 at ss, about its load
xqn q x vss vss sg13_lv_nmos w=0.3u l=0.13u
xqp q x vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* keeper, minimum size, no table applies since it only holds x against leakage
xkn k q vss vss sg13_lv_nmos w=0.15u l=0.13u
xkp k q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
* keeper gate, shut while the input gate is open, so they never fight
* no table applies, it passes only the keeper's current
xfn k ck x vss sg13_lv_nmos w=0.15u l=0.13u
xfp k ckb x vdd sg13_lv_pmos w=0.15u l=0.13u
.ends

* predecode line of a1:a0, gated by wle and forced by preset
.subckt mk_decoder_pre_a sel1 sel0 wle presetb pa vdd vss
* nand3 on the wle edge, which is the last to arrive on a read
* 178.0 uA down the stack (id_stack_tt, 101.1 at ss), 1.5 times the 116.9 uA of the delay table's inverter,
* and 127.3 uA up for each pmos (id_tt)
xn1 na wle n1 vss sg13_lv_nmos w=1.2u l=0.13u
xn2 n1 sel1 n2 vss sg13_lv_nmos w=1.2u l=0.13u
xn3 n2 sel0 vss vss sg13_lv_nmos w=1.2u l=0.13u
xp1 na wle vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp2 na sel1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp3 na sel0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* nand2 with preset, drives four row gates (about 16 fF)
* 335.6 uA up (id_tt, 201.8 at ss), 2.6 times the 127.3 uA of the inverter that drives 10 fF in 74 ps (delay table),
* and 213.7 uA down the stack (id_stack_tt)
xn4 pa na n4 vss sg13_lv_nmos w=1u l=0.13u
xn5 n4 presetb vss vss sg13_lv_nmos w=1u l=0.13u
xp4 pa na vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xp5 pa presetb vdd vdd sg13_lv_pmos w=1.6u l=0.13u
.ends

* predecode line of a3:a2, forced by preset
.subckt mk_decoder_pre_b sel3 sel2 presetb pb vdd vss
* static during an access, so near minimum and no delay table applies
* 122.0 uA down the stack (id_stack_tt) and 127.3 uA up (id_tt)
xn1 nb sel3 n1 vss sg13_lv_nmos w=0.6u l=0.13u
xn2 n1 sel2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xp1 nb sel3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp2 nb sel2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* nand2 with preset, drives four row gates, 122.0 uA down the stack (id_stack_tt) and 253.0 uA up (id_extra_tt)
xn3 pb nb n3 vss sg13_lv_nmos w=0.6u l=0.13u
xn4 n3 presetb vss vss sg13_lv_nmos w=0.6u l=0.13u
xp3 pb nb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xp4 pb presetb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
.ends

* wordline gate and driver
.subckt mk_decoder_row pa pb wl vgnd vdd vss
* nand2, pa on top because it arrives last, 261.2 uA down the stack (id_stack_tt, 149.3 at ss) and 127.3 uA up
* for each pmos (id_tt)
xn1 wn pa n1 vss sg13_lv_nmos w=1.2u l=0.13u
xn2 n1 pb vss vss sg13_lv_nmos w=1.2u l=0.13u
xp1 wn pa vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp2 wn pb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* pull-up for a 10-90% rise near 0.1 ns into about 28 fF, 417.6 uA (id_tt, 251.7 at ss)
xpd wl wn vdd vdd sg13_lv_pmos w=2u l=0.13u
* pull-down to the shared return, which sets the release slope
* 400.5 uA (id_tt), even with the pull-up while the fast return is on
xnd wl wn vgnd vss sg13_lv_nmos w=1u l=0.13u
.ends

.subckt mk_decoder ck a0 a1 a2 a3 wle preset hold wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* latch enable, nor2 of ck and ck delayed
* the latches shut at once when ck rises but open only about 0.6 ns after it falls,
* so a new address cannot reach a row before wle has closed the old one
* 117.7 uA up the pmos stack (id_stack_tt) against 116.9 uA down for each nmos (id_tt)
xckd1 ck ckd1 vdd vss mk_decoder_delay
xckd2 ckd1 ckd2 vdd vss mk_decoder_delay
xenn1 en ck vss vss sg13_lv_nmos w=0.3u l=0.13u
xenn2 en ckd2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xenp1 en ck n_en vdd sg13_lv_pmos w=1.2u l=0.13u
xenp2 n_en ckd2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
* the delay table's inverter, 47.4 ps into a fan-out of four at tt, and enb drives only the four latches
xebn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
xebp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* address latches, the outputs inverted
xl0 a0 a0n enb en vdd vss mk_decoder_latch
xl1 a1 a1n enb en vdd vss mk_decoder_latch
xl2 a2 a2n enb en vdd vss mk_decoder_latch
xl3 a3 a3n enb en vdd vss mk_decoder_latch

* true address, minimum inverters
* the delay table's inverter, 47.4 ps into a fan-out of four at tt, about their load of two predecode gates
xa0n a0p a0n vss vss sg13_lv_nmos w=0.3u l=0.13u
xa0p a0p a0n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xa1n a1p a1n vss vss sg13_lv_nmos w=0.3u l=0.13u
xa1p a1p a1n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xa2n a2p a2n vss vss sg13_lv_nmos w=0.3u l=0.13u
xa2p a2p a2n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xa3n a3p a3n vss vss sg13_lv_nmos w=0.3u l=0.13u
xa3p a3p a3n vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* preset, drives eight predecode gates (about 30 fF)
* 231.6 uA down (id_tt) and 253.0 up (id_extra_tt), twice the current of the inverter that drives 10 fF in 74 ps
* (delay table)
xprn presetb preset vss vss sg13_lv_nmos w=0.6u l=0.13u
xprp presetb preset vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* predecoders
xpa0 a1n a0n wle presetb pa0 vdd vss mk_decoder_pre_a
xpa1 a1n a0p wle presetb pa1 vdd vss mk_decoder_pre_a
xpa2 a1p a0n wle presetb pa2 vdd vss mk_decoder_pre_a
xpa3 a1p a0p wle presetb pa3 vdd vss mk_decoder_pre_a
xpb0 a3n a2n presetb pb0 vdd vss mk_decoder_pre_b
xpb1 a3n a2p presetb pb1 vdd vss mk_decoder_pre_b
xpb2 a3p a2n presetb pb2 vdd vss mk_decoder_pre_b
xpb3 a3p a2p presetb pb3 vdd vss mk_decoder_pre_b

* wordline drivers
xr0 pa0 pb0 wl0 vgnd vdd vss mk_decoder_row
xr1 pa1 pb0 wl1 vgnd vdd vss mk_decoder_row
xr2 pa2 pb0 wl2 vgnd vdd vss mk_decoder_row
xr3 pa3 pb0 wl3 vgnd vdd vss mk_decoder_row
xr4 pa0 pb1 wl4 vgnd vdd vss mk_decoder_row
xr5 pa1 pb1 wl5 vgnd vdd vss mk_decoder_row
xr6 pa2 pb1 wl6 vgnd vdd vss mk_decoder_row
xr7 pa3 pb1 wl7 vgnd vdd vss mk_decoder_row
xr8 pa0 pb2 wl8 vgnd vdd vss mk_decoder_row
xr9 pa1 pb2 wl9 vgnd vdd vss mk_decoder_row
xr10 pa2 pb2 wl10 vgnd vdd vss mk_decoder_row
xr11 pa3 pb2 wl11 vgnd vdd vss mk_decoder_row
xr12 pa0 pb3 wl12 vgnd vdd vss mk_decoder_row
xr13 pa1 pb3 wl13 vgnd vdd vss mk_decoder_row
xr14 pa2 pb3 wl14 vgnd vdd vss mk_decoder_row
xr15 pa3 pb3 wl15 vgnd vdd vss mk_decoder_row

* wordline return
* holdb drives the 6 um return gate, 231.6 uA down (id_tt) and 253.0 up (id_extra_tt)
xhbn holdb hold vss vss sg13_lv_nmos w=0.6u l=0.13u
xhbp holdb hold vdd vdd sg13_lv_pmos w=1.2u l=0.13u
* fast return while hold is low, one wordline at a time falls through it
* 2765 uA (id_extra_tt, 1681 at ss) against the 400.5 uA of one row pull-down (id_tt)
xgf vgnd holdb vss vss sg13_lv_nmos w=6u l=0.13u
* release return, about 80 kohm into the sixteen wordlines (about 430 fF), a fall of about 70 ns
* a resistor rather than a starved nmos, because it moves only 10% over process and 2% over temperature
* no table applies to rppd
xrel1 vgnd vr1 vss rppd w=0.5e-6 l=38.5e-6
xrel2 vr1 vr2 vss rppd w=0.5e-6 l=38.5e-6
xrel3 vr2 vr3 vss rppd w=0.5e-6 l=38.5e-6
xrel4 vr3 vss vss rppd w=0.5e-6 l=38.5e-6

.ends
