* currents at |vgs| = |vds| = vdd from the id tables of make tables, stacks with every gate on
.subckt mk_header pwr_en vdda vdda_ok vdd vss

* enable buffer
* small first stage, light load on pwr_en, 45.0 ua up (id_extra_tt) and 116.9 ua down (id_tt)
xenbp en_b pwr_en vdd vdd sg13_lv_pmos w=0.3u l=0.18u
xenbn en_b pwr_en vss vss sg13_lv_nmos w=0.3u l=0.13u
* drives the hold device, the pulse gate and the delay chain, 127.3 ua up and 116.9 ua down (id_tt)
xenp en en_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xenn en en_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* delay chain
* long devices set the pull-down pulse to about 9 ns, which brings the gate to the replica level even at ss.
* the first stage also turns the vdda clamp on, after the hold device has taken the switch gate up.
* stages 2 and 4 only act at power-down, so their nmos are short: long nmos leak several na at ff, 85 c.
* the lengths set the time, so no table applies. 3.6 ua up and 7.4 ua down (id_extra_tt), and the 0.15/3 nmos
* leaks 3.8 na at ff against 0.5 na at 0.13 um (id_extra_ff, id_ff).
xd1p late1 en vdd vdd sg13_lv_pmos w=0.3u l=3u
xd1n late1 en vss vss sg13_lv_nmos w=0.15u l=3u
xd2p late2 late1 vdd vdd sg13_lv_pmos w=0.3u l=3u
xd2n late2 late1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xd3p late3 late2 vdd vdd sg13_lv_pmos w=0.3u l=3u
xd3n late3 late2 vss vss sg13_lv_nmos w=0.15u l=3u
xd4p late4 late3 vdd vdd sg13_lv_pmos w=0.3u l=3u
xd4n late4 late3 vss vss sg13_lv_nmos w=0.15u l=0.13u

* pull-down pulse
* nor of en_b and late4, high from pwr_en until the chain has passed
* 59.5 ua up the stack (id_stack_tt) into one long gate, 82.2 ua down for each nmos (id_tt)
xpa pulse_x en_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb pulse late4 pulse_x vdd sg13_lv_pmos w=0.6u l=0.13u
xpc pulse en_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd pulse late4 vss vss sg13_lv_nmos w=0.15u l=0.13u

* switch gate drive
* holds the gate at vdd while off and turns the switch off within a few ns, 141.7 ua (id_extra_tt, 93.5 at ss)
xhold gate en vdd vdd sg13_lv_pmos w=1u l=0.18u
* pulls the gate to the replica level in about 5 ns; the switch then carries twice its 10 ua and lifts vdda past 10 %
* 10.8 ua (id_extra_tt, 8.3 at ss, 12.7 at ff)
xfast gate pulse vss vss sg13_lv_nmos w=0.15u l=2u
* half-size replica of the switch, a diode from pwr_en until the vdda detector fires, so the switch copies
* twice the gate current. a released replica left the ramp to the miller slew, whose start then followed
* the pulse current: 70 ns at ff with a pull-down twice as strong.
* 6405 ua against the switch's 12810 (id_extra_tt), so the copy ratio is exactly two. the replica switch has
* 141.7 ua (id_extra_tt) against the few ua of the gate.
xrep rep gate vdd vdd sg13_lv_pmos w=48u l=0.18u ng=8
xrepsw gate slew_b rep vdd sg13_lv_pmos w=1u l=0.18u

* slew enable, from pwr_en until the vdda detector fires
* 64.4 ua up (id_tt) and 60.9 ua down the stack (id_stack_tt), then 45.0 up (id_extra_tt) and 82.2 down (id_tt)
xsep slew_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsfp slew_b done_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsen slew_b en slew_x vss sg13_lv_nmos w=0.3u l=0.13u
xsfn slew_x done_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xsip slew slew_b vdd vdd sg13_lv_pmos w=0.3u l=0.18u
xsin slew slew_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* slew reference
* 58 kohm of rppd in eight legs sets about 15 ua at tt, off outside the ramp. two units against nine sink the
* replica current, and vdda with the array's 1.4 pf (0.51 pf of it the drawn columns' vdda wiring, 31.7 ff a
* column in the extraction) rises 10 to 90 % in about 200 ns. rppd moves 10 % over the resistor corners,
* rhigh 25 %.
* no table applies to rppd. the enable device has 141.7 ua (id_extra_tt) against the 15 ua, and the off device
* 116.9 ua (id_tt).
xref_en ref_top slew_b vdd vdd sg13_lv_pmos w=1u l=0.18u
xref ref_top bias vss rppd w=0.5e-6 l=13.5e-6 b=7
xbias_off bias slew_b vss vss sg13_lv_nmos w=0.3u l=0.13u
* mirror of 2/2 units, ratio set by count
* each unit runs at 0.83 ua/um; at 1.05 ua/um it ran at gm/id 14.3 /v with vgs 0.32 v (gmid_tt_nmos, l = 2)
xm_in1 bias bias vss vss sg13_lv_nmos w=2u l=2u
xm_in2 bias bias vss vss sg13_lv_nmos w=2u l=2u
xm_in3 bias bias vss vss sg13_lv_nmos w=2u l=2u
xm_in4 bias bias vss vss sg13_lv_nmos w=2u l=2u
xm_in5 bias bias vss vss sg13_lv_nmos w=2u l=2u
xm_in6 bias bias vss vss sg13_lv_nmos w=2u l=2u
xm_in7 bias bias vss vss sg13_lv_nmos w=2u l=2u
xm_in8 bias bias vss vss sg13_lv_nmos w=2u l=2u
xm_in9 bias bias vss vss sg13_lv_nmos w=2u l=2u
xm_out1 gate bias vss vss sg13_lv_nmos w=2u l=2u
xm_out2 gate bias vss vss sg13_lv_nmos w=2u l=2u

* vdda detector
* a pmos diode from vdd and three like it from vdda share one gate and see equal sink currents, so det
* rises once vdd - vdda is under about n*vt*ln(3), whatever the process. an inverter on vdda would trip near
* vdd - |vtp| instead. the pmos run in moderate inversion, at 1.05 ua/um gm/id 14.9 /v (gmid_tt_pmos, l = 0.5),
* and a dc run tripped at 68 mv at tt, 49 at ss and 86 at ff with seven input units. the sinks are units of the
* mirror above, so with nine input units they run at 0.83 ua/um.
xdet_ref det_gate det_gate vdd vdd sg13_lv_pmos w=2u l=0.5u
xdet_sense1 det det_gate vdda vdda sg13_lv_pmos w=2u l=0.5u
xdet_sense2 det det_gate vdda vdda sg13_lv_pmos w=2u l=0.5u
xdet_sense3 det det_gate vdda vdda sg13_lv_pmos w=2u l=0.5u
xdet_sink1 det_gate bias det_src1 vss sg13_lv_nmos w=2u l=2u
xdet_sink2 det bias det_src2 vss sg13_lv_nmos w=2u l=2u
* short switches open the long sinks after the ramp, one each, since a shared source would leak from
* det_gate to det
* 191.4 ua (id_extra_tt) against the 2.1 ua sink, and 64.4 ua (id_tt) in the pmos that shuts det_gate
xdet_en1 det_src1 slew vss vss sg13_lv_nmos w=0.5u l=0.13u
xdet_en2 det_src2 slew vss vss sg13_lv_nmos w=0.5u l=0.13u
xdet_off det_gate slew vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* holds det low while pwr_en is low, against the feedback device below, 116.9 ua against 47.6 (id_tt)
xdet_clr det en_b vss vss sg13_lv_nmos w=0.3u l=0.13u
* feedback from the latch, so det snaps up once done_b starts to fall instead of creeping through the
* nor threshold for 10 to 17 ns
* 47.6 ua (id_tt), 22 times the 2.1 ua sink, and weaker than the clear device
xdet_fb det done_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* done latch
* set by the detector and cleared while pwr_en is low. a weaker pull-up on done_b (0.3/0.18) was flipped
* inside one 0.5 ns step at ss, -40 c, as 256 cells resolved together.
* 59.5 ua up each stack (id_stack_tt, 33.7 at ss) and 82.2 ua down for each nmos (id_tt)
xdap done_x det vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdbp done_b done done_x vdd sg13_lv_pmos w=0.6u l=0.13u
xdan done_b det vss vss sg13_lv_nmos w=0.15u l=0.13u
xdbn done_b done vss vss sg13_lv_nmos w=0.15u l=0.13u
xdcp done_y en_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xddp done done_b done_y vdd sg13_lv_pmos w=0.6u l=0.13u
xdcn done en_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xddn done done_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* boost
* takes the gate to vss in a few ns once the detector fires and holds it there through reads
* 116.9 ua (id_tt, 65.2 at ss) against the 2.1 ua of the mirror
xboost gate done vss vss sg13_lv_nmos w=0.3u l=0.13u

* power switch and clamp
* 96 um holds vdda within 1% of vdd through reads. single fingers this wide model far too weak, so 16 of 6 um.
* it gives 12810 ua at full drive (id_extra_tt, 8489 at ss). l = 0.18 um leaks 92.5 na at ff, 85 c with pwr_en
* low, against 322 na at 0.13 um (0.96 and 3.35 na/um, id_extra_ff).
xsw vdda gate vdd vdd sg13_lv_pmos w=96u l=0.18u ng=16
* empties vdda below 50 mv within about 10 ns of pwr_en falling, 400.5 ua (id_tt, 230.9 at ss)
xclamp vdda late1 vss vss sg13_lv_nmos w=1u l=0.13u
* estimated wire
cvdda vdda vss 300f

* gate-low detector
* weak pull-up against a strong pull-down puts the trip near 0.4 v, where the switch is fully on
* 2.85 ua up (id_extra_tt) against 400.5 ua down (id_tt). a dc run trips at 0.33 v (ff) to 0.47 v (ss).
xglp gate_hi gate vdd vdd sg13_lv_pmos w=0.15u l=2u
xgln gate_hi gate vss vss sg13_lv_nmos w=1u l=0.13u
* hysteresis
* 5.6 ua of extra pull-up (id_tt) once gate_lo_b falls, then two small inverters, 45.0 and 64.4 ua up
* (id_extra_tt, id_tt) and 82.2 ua down (id_tt)
xglf gate_hi gate_lo_b vdd vdd sg13_lv_pmos w=0.15u l=1u
xgbp gate_lo_b gate_hi vdd vdd sg13_lv_pmos w=0.3u l=0.18u
xgbn gate_lo_b gate_hi vss vss sg13_lv_nmos w=0.15u l=0.13u
xgcp gate_lo gate_lo_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xgcn gate_lo gate_lo_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* vdda_ok
* nand3, 45.0 ua up for each pmos (id_extra_tt) and 60.7 ua down the stack (id_stack_tt)
xoap ok_b en vdd vdd sg13_lv_pmos w=0.3u l=0.18u
xobp ok_b gate_lo vdd vdd sg13_lv_pmos w=0.3u l=0.18u
xocp ok_b done vdd vdd sg13_lv_pmos w=0.3u l=0.18u
xoan ok_b en ok_x vss sg13_lv_nmos w=0.45u l=0.13u
xobn ok_x gate_lo ok_y vss sg13_lv_nmos w=0.45u l=0.13u
xocn ok_y done vss vss sg13_lv_nmos w=0.45u l=0.13u
* drives 20 ff of wire in about 0.2 ns, 211.5 ua up (id_tt) and 191.4 ua down (id_extra_tt)
xodp vdda_ok ok_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xodn vdda_ok ok_b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
