.subckt mk_header pwr_en vdda vdda_ok vdd vss

* enable buffer
* first stage of the enable buffer
xenbp en_b pwr_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* first stage of the enable buffer
xenbn en_b pwr_en vss vss sg13_lv_nmos w=0.3u l=0.13u
* drives the hold device, the pulse gate and the delay chain
xenp en en_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* drives the hold device, the pulse gate and the delay chain
xenn en en_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* delay chain
* long devices stretch the clamp pulse to about 11 ns, so the gate reaches the clamp even at ss;
* the first stage also turns the vdda clamp on after the hold device has taken the switch gate up
xd1p late1 en vdd vdd sg13_lv_pmos w=0.3u l=3u
* long for delay
xd1n late1 en vss vss sg13_lv_nmos w=0.15u l=3u
* long for delay
xd2p late2 late1 vdd vdd sg13_lv_pmos w=0.3u l=3u
* long for delay
xd2n late2 late1 vss vss sg13_lv_nmos w=0.15u l=3u
* long for delay
xd3p late3 late2 vdd vdd sg13_lv_pmos w=0.3u l=3u
* long for delay
xd3n late3 late2 vss vss sg13_lv_nmos w=0.15u l=3u
* long for delay
xd4p late4 late3 vdd vdd sg13_lv_pmos w=0.3u l=3u
* long for delay
xd4n late4 late3 vss vss sg13_lv_nmos w=0.15u l=3u
* long for delay
xd5p late_b late4 vdd vdd sg13_lv_pmos w=0.3u l=3u
* long for delay
xd5n late_b late4 vss vss sg13_lv_nmos w=0.15u l=3u

* clamp pulse, high from en rising until the chain catches up
* nand2 pull-up
xpa pulse_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* nand2 pull-up
xpb pulse_b late_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* nand2 stack, 2x for the series pair
xpc pulse_b en pulse_x vss sg13_lv_nmos w=0.3u l=0.13u
* nand2 stack, 2x for the series pair
xpd pulse_x late_b vss vss sg13_lv_nmos w=0.3u l=0.13u
* output inverter, light load
xpip pulse pulse_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* output inverter, light load
xpin pulse pulse_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* switch gate drive
* holds the gate at vdd while off, and lifts 0.6 pf of gate in about 3 ns at turn-off
xhold gate en vdd vdd sg13_lv_pmos w=2u l=0.13u
* pulls the gate to the clamp in about 5 ns; the switch then mirrors its 10 ua and lifts vdda past 10%
xfast gate pulse vss vss sg13_lv_nmos w=0.15u l=2u
* full-size replica of the switch, so the switch carries the pulse current at the clamp and no more
xrep rep gate vdd vdd sg13_lv_pmos w=96u l=0.13u ng=16
* connects the replica as a diode during the pulse only; afterwards the gate can fall below the clamp
xrepsw gate pulse_b rep vdd sg13_lv_pmos w=2u l=0.13u
* weak pull-down, about 50 na into the switch's gate-drain capacitance, sets the ramp rate
* it has no enable, because an enable's channel charge kicks the gate; it draws 50 na while off
xweak1 gate vdd weak_mid vss sg13_lv_nmos w=0.15u l=250u
* second half of the weak pull-down
xweak2 weak_mid vdd vss vss sg13_lv_nmos w=0.15u l=250u
* nor2 of en_b and vdda_low: high once vdda passes the detector trip
xbstp1 bst_x en_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* nor2 series pull-up
xbstp2 boost vdda_low bst_x vdd sg13_lv_pmos w=0.3u l=0.13u
* nor2 pull-down
xbstn1 boost en_b vss vss sg13_lv_nmos w=0.15u l=0.13u
* nor2 pull-down
xbstn2 boost vdda_low vss vss sg13_lv_nmos w=0.15u l=0.13u
* finishes the ramp: takes the gate to ground in about 20 ns once vdda is past the detector trip
xboost gate boost vss vss sg13_lv_nmos w=0.15u l=4u

* power switch and clamp
* 16 fingers of 6 um keep each finger inside the model's width range; about 30 ohm when fully on
xsw vdda gate vdd vdd sg13_lv_pmos w=96u l=0.13u ng=16
* empties 0.65 pf of vdda below 50 mv in about 5 ns
xclamp vdda late1 vss vss sg13_lv_nmos w=1u l=0.13u
* estimated wire
cvdda vdda vss 300f

* gate-low detector
* weak pull-up against a strong pull-down puts the trip near 0.4 v, where the switch is fully on
xglp gate_hi gate vdd vdd sg13_lv_pmos w=0.15u l=2u
* strong pull-down for the low trip
xgln gate_hi gate vss vss sg13_lv_nmos w=1u l=0.13u
* squares up the slow edge
xgbp gate_lo_b gate_hi vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* squares up the slow edge
xgbn gate_lo_b gate_hi vss vss sg13_lv_nmos w=0.15u l=0.13u
* squares up the slow edge
xgcp gate_lo gate_lo_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* squares up the slow edge
xgcn gate_lo gate_lo_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* vdda detector
* strong pull-up against a weak pull-down, so the trip sits just below vdd - |vtp|
xvap vdda_low vdda vdd vdd sg13_lv_pmos w=1u l=0.13u
* weak pull-down for the high trip
xvan vdda_low vdda vss vss sg13_lv_nmos w=0.15u l=4u
* restores polarity
xvbp vdda_hi vdda_low vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* restores polarity
xvbn vdda_hi vdda_low vss vss sg13_lv_nmos w=0.15u l=0.13u

* vdda_ok
* nand3 pull-up
xoap ok_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* nand3 pull-up
xobp ok_b gate_lo vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* nand3 pull-up
xocp ok_b vdda_hi vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* nand3 stack, 3x for the series triple
xoan ok_b en ok_x vss sg13_lv_nmos w=0.45u l=0.13u
* nand3 stack
xobn ok_x gate_lo ok_y vss sg13_lv_nmos w=0.45u l=0.13u
* nand3 stack
xocn ok_y vdda_hi vss vss sg13_lv_nmos w=0.45u l=0.13u
* drives 20 ff of control wire in about 0.2 ns
xodp vdda_ok ok_b vdd vdd sg13_lv_pmos w=1u l=0.13u
* drives 20 ff of control wire
xodn vdda_ok ok_b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
