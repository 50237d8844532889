modest-key release: cell node difference when VDDA crosses 0.3 V, against the skew target

* supplies
vdd vdd 0 {vdd}
vio vio 0 {vdd}

* input vectors, made by benches/stimulus.py; SKEW_MODE and SKEW come from the sources below
.model stimulus d_source(input_file="$ROOT/build/powerup/stimulus.txt")
astimulus [clk_d ce_d we_d a0_d a1_d a2_d a3_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d d13_d d14_d d15_d pwr_en_d preset_d skew_mode0_d skew_mode1_d skew0_d skew1_d skew2_d skew3_d ref_en_d] stimulus
.model edges dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
aedges [clk_d ce_d we_d a0_d a1_d a2_d a3_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d d13_d d14_d d15_d pwr_en_d preset_d skew_mode0_d skew_mode1_d skew0_d skew1_d skew2_d skew3_d ref_en_d] [clk_a ce_a we_a a0_a a1_a a2_a a3_a d0_a d1_a d2_a d3_a d4_a d5_a d6_a d7_a d8_a d9_a d10_a d11_a d12_a d13_a d14_a d15_a pwr_en_a preset_a skew_mode0_unused skew_mode1_unused skew0_unused skew1_unused skew2_unused skew3_unused ref_en_a] edges

* skew mode and code, set by alterparam before each power-up
.include circuits/datasheet_skew.param
.param mode0=0 mode1=0 fixed=0 datasheet=0
.param code={datasheet*datasheet_skew+(1-datasheet)*fixed}
vmode0 skew_mode0_a 0 {vdd*mode0}
vmode1 skew_mode1_a 0 {vdd*mode1}
vskew0 skew0_a 0 {vdd*(code-2*floor(code/2))}
vskew1 skew1_a 0 {vdd*(floor(code/2)-2*floor(code/4))}
vskew2 skew2_a 0 {vdd*(floor(code/4)-2*floor(code/8))}
vskew3 skew3_a 0 {vdd*floor(code/8)}
vtarget target 0 {vdd*(mode1-mode0)*(code+1)/256}

.include benches/macro_fixture.inc

.save v(vdd) v(xmacro.vdda) v(target) v(xmacro.xcol0.xcell0.q) v(xmacro.xcol0.xcell0.qb) v(xmacro.xcol15.xcell15.q) v(xmacro.xcol15.xcell15.qb)
+ v(xmacro.xcol7.xcell8.q) v(xmacro.xcol7.xcell8.qb)

.control
* plain
alterparam mode0=0
alterparam mode1=0
alterparam fixed=0
alterparam datasheet=0
reset
tran 1n 380n
meas tran t_cross when v(xmacro.vdda)=0.3 rise=1
meas tran d1 find v(xmacro.xcol0.xcell0.q,xmacro.xcol0.xcell0.qb) at=$&t_cross
meas tran d2 find v(xmacro.xcol15.xcell15.q,xmacro.xcol15.xcell15.qb) at=$&t_cross
meas tran d3 find v(xmacro.xcol7.xcell8.q,xmacro.xcol7.xcell8.qb) at=$&t_cross
compose diffs values $&d1 $&d2 $&d3
let err = vecmax(abs(diffs - v(target)[0]))

* toward 0, code 0
alterparam mode0=1
alterparam mode1=0
alterparam fixed=0
alterparam datasheet=0
reset
tran 1n 380n
meas tran t_cross when v(xmacro.vdda)=0.3 rise=1
meas tran d1 find v(xmacro.xcol0.xcell0.q,xmacro.xcol0.xcell0.qb) at=$&t_cross
meas tran d2 find v(xmacro.xcol15.xcell15.q,xmacro.xcol15.xcell15.qb) at=$&t_cross
meas tran d3 find v(xmacro.xcol7.xcell8.q,xmacro.xcol7.xcell8.qb) at=$&t_cross
compose diffs values $&d1 $&d2 $&d3
let err = vecmax(abs(diffs - v(target)[0]))

* toward 0, datasheet code
alterparam mode0=1
alterparam mode1=0
alterparam fixed=0
alterparam datasheet=1
reset
tran 1n 380n
meas tran t_cross when v(xmacro.vdda)=0.3 rise=1
meas tran d1 find v(xmacro.xcol0.xcell0.q,xmacro.xcol0.xcell0.qb) at=$&t_cross
meas tran d2 find v(xmacro.xcol15.xcell15.q,xmacro.xcol15.xcell15.qb) at=$&t_cross
meas tran d3 find v(xmacro.xcol7.xcell8.q,xmacro.xcol7.xcell8.qb) at=$&t_cross
compose diffs values $&d1 $&d2 $&d3
let err = vecmax(abs(diffs - v(target)[0]))

* toward 0, code 15
alterparam mode0=1
alterparam mode1=0
alterparam fixed=15
alterparam datasheet=0
reset
tran 1n 380n
meas tran t_cross when v(xmacro.vdda)=0.3 rise=1
meas tran d1 find v(xmacro.xcol0.xcell0.q,xmacro.xcol0.xcell0.qb) at=$&t_cross
meas tran d2 find v(xmacro.xcol15.xcell15.q,xmacro.xcol15.xcell15.qb) at=$&t_cross
meas tran d3 find v(xmacro.xcol7.xcell8.q,xmacro.xcol7.xcell8.qb) at=$&t_cross
compose diffs values $&d1 $&d2 $&d3
let err = vecmax(abs(diffs - v(target)[0]))

* toward 1, code 0
alterparam mode0=0
alterparam mode1=1
alterparam fixed=0
alterparam datasheet=0
reset
tran 1n 380n
meas tran t_cross when v(xmacro.vdda)=0.3 rise=1
meas tran d1 find v(xmacro.xcol0.xcell0.q,xmacro.xcol0.xcell0.qb) at=$&t_cross
meas tran d2 find v(xmacro.xcol15.xcell15.q,xmacro.xcol15.xcell15.qb) at=$&t_cross
meas tran d3 find v(xmacro.xcol7.xcell8.q,xmacro.xcol7.xcell8.qb) at=$&t_cross
compose diffs values $&d1 $&d2 $&d3
let err = vecmax(abs(diffs - v(target)[0]))

* toward 1, datasheet code
alterparam mode0=0
alterparam mode1=1
alterparam fixed=0
alterparam datasheet=1
reset
tran 1n 380n
meas tran t_cross when v(xmacro.vdda)=0.3 rise=1
meas tran d1 find v(xmacro.xcol0.xcell0.q,xmacro.xcol0.xcell0.qb) at=$&t_cross
meas tran d2 find v(xmacro.xcol15.xcell15.q,xmacro.xcol15.xcell15.qb) at=$&t_cross
meas tran d3 find v(xmacro.xcol7.xcell8.q,xmacro.xcol7.xcell8.qb) at=$&t_cross
compose diffs values $&d1 $&d2 $&d3
let err = vecmax(abs(diffs - v(target)[0]))

* toward 1, code 15
alterparam mode0=0
alterparam mode1=1
alterparam fixed=15
alterparam datasheet=0
reset
tran 1n 380n
meas tran t_cross when v(xmacro.vdda)=0.3 rise=1
meas tran d1 find v(xmacro.xcol0.xcell0.q,xmacro.xcol0.xcell0.qb) at=$&t_cross
meas tran d2 find v(xmacro.xcol15.xcell15.q,xmacro.xcol15.xcell15.qb) at=$&t_cross
meas tran d3 find v(xmacro.xcol7.xcell8.q,xmacro.xcol7.xcell8.qb) at=$&t_cross
compose diffs values $&d1 $&d2 $&d3
let err = vecmax(abs(diffs - v(target)[0]))

* worst over the seven power-ups, in mV and in steps of VDD/256
compose errors values $&tran1.err $&tran2.err $&tran3.err $&tran4.err $&tran5.err $&tran6.err $&tran7.err
let release_err_mv = vecmax(errors)*1e3
let release_err_lsb = vecmax(errors)/(v(vdd)[0]/256)
print release_err_mv release_err_lsb
.endc
.end
