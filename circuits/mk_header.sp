.subckt mk_header pwr_en vdda vdda_ok vdd vss

* enable buffer
* small first stage, light load on pwr_en
xenbp en_b pwr_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xenbn en_b pwr_en vss vss sg13_lv_nmos w=0.3u l=0.13u
* drives the hold device, the pulse gate and the delay chain
xenp en en_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xenn en en_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* delay chain
* long devices stretch the clamp pulse to about 11 ns, so the gate reaches the clamp even at ss.
* the first stage also turns the vdda clamp on, after the hold device has taken the switch gate up.
xd1p late1 en vdd vdd sg13_lv_pmos w=0.3u l=3u
xd1n late1 en vss vss sg13_lv_nmos w=0.15u l=3u
* long for delay
xd2p late2 late1 vdd vdd sg13_lv_pmos w=0.3u l=3u
xd2n late2 late1 vss vss sg13_lv_nmos w=0.15u l=3u
* long for delay
xd3p late3 late2 vdd vdd sg13_lv_pmos w=0.3u l=3u
xd3n late3 late2 vss vss sg13_lv_nmos w=0.15u l=3u
* long for delay
xd4p late4 late3 vdd vdd sg13_lv_pmos w=0.3u l=3u
xd4n late4 late3 vss vss sg13_lv_nmos w=0.15u l=3u
* long for delay
xd5p late_b late4 vdd vdd sg13_lv_pmos w=0.3u l=3u
xd5n late_b late4 vss vss sg13_lv_nmos w=0.15u l=3u

* clamp pulse
* nand2, stack at twice the inverter width
xpa pulse_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpb pulse_b late_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpc pulse_b en pulse_x vss sg13_lv_nmos w=0.3u l=0.13u
xpd pulse_x late_b vss vss sg13_lv_nmos w=0.3u l=0.13u
* small inverter, it drives only the fast pull-down gate
xpip pulse pulse_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpin pulse pulse_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* switch gate drive
* holds the gate at vdd while off and turns the switch off within a few ns
xhold gate en vdd vdd sg13_lv_pmos w=2u l=0.13u
* pulls the gate to the clamp in about 5 ns; the switch then mirrors its 10 ua and lifts vdda past 10%
xfast gate pulse vss vss sg13_lv_nmos w=0.15u l=2u
* full-size replica of the switch, so the switch carries the pulse current at the clamp and no more
xrep rep gate vdd vdd sg13_lv_pmos w=96u l=0.13u ng=16
* makes the replica a diode during the pulse only, so the gate can fall below the clamp afterwards
xrepsw gate pulse_b rep vdd sg13_lv_pmos w=2u l=0.13u
* weak pull-down, about 50 na into the switch's gate-drain capacitance, sets the ramp rate.
* it has no enable, because an enable's channel charge kicks the gate. it draws 50 na while off.
xweak1 gate vdd weak_mid vss sg13_lv_nmos w=0.15u l=250u
xweak2 weak_mid vdd vss vss sg13_lv_nmos w=0.15u l=250u
* nor2 of en_b and vdda_low, minimum size
xbstp1 boost_x en_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbstp2 boost vdda_low boost_x vdd sg13_lv_pmos w=0.3u l=0.13u
xbstn1 boost en_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xbstn2 boost vdda_low vss vss sg13_lv_nmos w=0.15u l=0.13u
* finishes the ramp once vdda passes the detector trip, taking the gate past the gate-low trip in about 20 ns.
* the weak pull-down alone would take microseconds there.
xboost gate boost vss vss sg13_lv_nmos w=0.15u l=4u

* power switch and clamp
* 96 um holds vdda within 1% of vdd through reads. single fingers this wide model far too weak, so 16 of 6 um.
xsw vdda gate vdd vdd sg13_lv_pmos w=96u l=0.13u ng=16
* empties vdda below 50 mv within about 10 ns of pwr_en falling
xclamp vdda late1 vss vss sg13_lv_nmos w=1u l=0.13u
* estimated wire
cvdda vdda vss 300f

* gate-low detector
* weak pull-up against a strong pull-down puts the trip below 0.45 v, where the switch is fully on
xglp gate_hi gate vdd vdd sg13_lv_pmos w=0.15u l=2u
xgln gate_hi gate vss vss sg13_lv_nmos w=1u l=0.13u
* two minimum inverters square up the slow edge
xgbp gate_lo_b gate_hi vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xgbn gate_lo_b gate_hi vss vss sg13_lv_nmos w=0.15u l=0.13u
xgcp gate_lo gate_lo_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xgcn gate_lo gate_lo_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* vdda detector
* strong pull-up against a weak pull-down, so the trip sits just below vdd - |vtp|
xvap vdda_low vdda vdd vdd sg13_lv_pmos w=1u l=0.13u
xvan vdda_low vdda vss vss sg13_lv_nmos w=0.15u l=4u
* minimum inverter, restores polarity
xvbp vdda_hi vdda_low vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xvbn vdda_hi vdda_low vss vss sg13_lv_nmos w=0.15u l=0.13u

* vdda_ok
* nand3, stack at three times the inverter width
xoap ok_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xobp ok_b gate_lo vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xocp ok_b vdda_hi vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xoan ok_b en ok_x vss sg13_lv_nmos w=0.45u l=0.13u
xobn ok_x gate_lo ok_y vss sg13_lv_nmos w=0.45u l=0.13u
xocn ok_y vdda_hi vss vss sg13_lv_nmos w=0.45u l=0.13u
* drives 20 ff of wire in about 0.2 ns
xodp vdda_ok ok_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xodn vdda_ok ok_b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
