modest-key release: cell node difference when VDDA crosses 0.3 V, against the skew target

* supplies
vdd vdd 0 {vdd}
vio vio 0 {vdd}

* input sources, made by benches/stimulus.py
.param level={vdd}
.include $ROOT/build/powerup/stimulus.inc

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

.save v(vdd) v(xmacro.xarray.vdda) v(target) v(xmacro.xarray.xcol0.xcell0.q) v(xmacro.xarray.xcol0.xcell0.qb) v(xmacro.xarray.xcol15.xcell15.q) v(xmacro.xarray.xcol15.xcell15.qb)
+ v(xmacro.xarray.xcol7.xcell8.q) v(xmacro.xarray.xcol7.xcell8.qb)

.control
* plain
alterparam mode0=0
alterparam mode1=0
alterparam fixed=0
alterparam datasheet=0
reset
tran 1n 380n
meas tran t_cross when v(xmacro.xarray.vdda)=0.3 rise=1
meas tran q1 find v(xmacro.xarray.xcol0.xcell0.q) at=$&t_cross
meas tran qb1 find v(xmacro.xarray.xcol0.xcell0.qb) at=$&t_cross
let d1 = q1 - qb1
meas tran q2 find v(xmacro.xarray.xcol15.xcell15.q) at=$&t_cross
meas tran qb2 find v(xmacro.xarray.xcol15.xcell15.qb) at=$&t_cross
let d2 = q2 - qb2
meas tran q3 find v(xmacro.xarray.xcol7.xcell8.q) at=$&t_cross
meas tran qb3 find v(xmacro.xarray.xcol7.xcell8.qb) at=$&t_cross
let d3 = q3 - qb3
compose diffs values $&d1 $&d2 $&d3
let err = vecmax(abs(diffs - v(target)[0]))

* toward 0, code 0
alterparam mode0=1
alterparam mode1=0
alterparam fixed=0
alterparam datasheet=0
reset
tran 1n 380n
meas tran t_cross when v(xmacro.xarray.vdda)=0.3 rise=1
meas tran q1 find v(xmacro.xarray.xcol0.xcell0.q) at=$&t_cross
meas tran qb1 find v(xmacro.xarray.xcol0.xcell0.qb) at=$&t_cross
let d1 = q1 - qb1
meas tran q2 find v(xmacro.xarray.xcol15.xcell15.q) at=$&t_cross
meas tran qb2 find v(xmacro.xarray.xcol15.xcell15.qb) at=$&t_cross
let d2 = q2 - qb2
meas tran q3 find v(xmacro.xarray.xcol7.xcell8.q) at=$&t_cross
meas tran qb3 find v(xmacro.xarray.xcol7.xcell8.qb) at=$&t_cross
let d3 = q3 - qb3
compose diffs values $&d1 $&d2 $&d3
let err = vecmax(abs(diffs - v(target)[0]))

* toward 0, datasheet code
alterparam mode0=1
alterparam mode1=0
alterparam fixed=0
alterparam datasheet=1
reset
tran 1n 380n
meas tran t_cross when v(xmacro.xarray.vdda)=0.3 rise=1
meas tran q1 find v(xmacro.xarray.xcol0.xcell0.q) at=$&t_cross
meas tran qb1 find v(xmacro.xarray.xcol0.xcell0.qb) at=$&t_cross
let d1 = q1 - qb1
meas tran q2 find v(xmacro.xarray.xcol15.xcell15.q) at=$&t_cross
meas tran qb2 find v(xmacro.xarray.xcol15.xcell15.qb) at=$&t_cross
let d2 = q2 - qb2
meas tran q3 find v(xmacro.xarray.xcol7.xcell8.q) at=$&t_cross
meas tran qb3 find v(xmacro.xarray.xcol7.xcell8.qb) at=$&t_cross
let d3 = q3 - qb3
compose diffs values $&d1 $&d2 $&d3
let err = vecmax(abs(diffs - v(target)[0]))

* toward 0, code 15
alterparam mode0=1
alterparam mode1=0
alterparam fixed=15
alterparam datasheet=0
reset
tran 1n 380n
meas tran t_cross when v(xmacro.xarray.vdda)=0.3 rise=1
meas tran q1 find v(xmacro.xarray.xcol0.xcell0.q) at=$&t_cross
meas tran qb1 find v(xmacro.xarray.xcol0.xcell0.qb) at=$&t_cross
let d1 = q1 - qb1
meas tran q2 find v(xmacro.xarray.xcol15.xcell15.q) at=$&t_cross
meas tran qb2 find v(xmacro.xarray.xcol15.xcell15.qb) at=$&t_cross
let d2 = q2 - qb2
meas tran q3 find v(xmacro.xarray.xcol7.xcell8.q) at=$&t_cross
meas tran qb3 find v(xmacro.xarray.xcol7.xcell8.qb) at=$&t_cross
let d3 = q3 - qb3
compose diffs values $&d1 $&d2 $&d3
let err = vecmax(abs(diffs - v(target)[0]))

* toward 1, code 0
alterparam mode0=0
alterparam mode1=1
alterparam fixed=0
alterparam datasheet=0
reset
tran 1n 380n
meas tran t_cross when v(xmacro.xarray.vdda)=0.3 rise=1
meas tran q1 find v(xmacro.xarray.xcol0.xcell0.q) at=$&t_cross
meas tran qb1 find v(xmacro.xarray.xcol0.xcell0.qb) at=$&t_cross
let d1 = q1 - qb1
meas tran q2 find v(xmacro.xarray.xcol15.xcell15.q) at=$&t_cross
meas tran qb2 find v(xmacro.xarray.xcol15.xcell15.qb) at=$&t_cross
let d2 = q2 - qb2
meas tran q3 find v(xmacro.xarray.xcol7.xcell8.q) at=$&t_cross
meas tran qb3 find v(xmacro.xarray.xcol7.xcell8.qb) at=$&t_cross
let d3 = q3 - qb3
compose diffs values $&d1 $&d2 $&d3
let err = vecmax(abs(diffs - v(target)[0]))

* toward 1, datasheet code
alterparam mode0=0
alterparam mode1=1
alterparam fixed=0
alterparam datasheet=1
reset
tran 1n 380n
meas tran t_cross when v(xmacro.xarray.vdda)=0.3 rise=1
meas tran q1 find v(xmacro.xarray.xcol0.xcell0.q) at=$&t_cross
meas tran qb1 find v(xmacro.xarray.xcol0.xcell0.qb) at=$&t_cross
let d1 = q1 - qb1
meas tran q2 find v(xmacro.xarray.xcol15.xcell15.q) at=$&t_cross
meas tran qb2 find v(xmacro.xarray.xcol15.xcell15.qb) at=$&t_cross
let d2 = q2 - qb2
meas tran q3 find v(xmacro.xarray.xcol7.xcell8.q) at=$&t_cross
meas tran qb3 find v(xmacro.xarray.xcol7.xcell8.qb) at=$&t_cross
let d3 = q3 - qb3
compose diffs values $&d1 $&d2 $&d3
let err = vecmax(abs(diffs - v(target)[0]))

* toward 1, code 15
alterparam mode0=0
alterparam mode1=1
alterparam fixed=15
alterparam datasheet=0
reset
tran 1n 380n
meas tran t_cross when v(xmacro.xarray.vdda)=0.3 rise=1
meas tran q1 find v(xmacro.xarray.xcol0.xcell0.q) at=$&t_cross
meas tran qb1 find v(xmacro.xarray.xcol0.xcell0.qb) at=$&t_cross
let d1 = q1 - qb1
meas tran q2 find v(xmacro.xarray.xcol15.xcell15.q) at=$&t_cross
meas tran qb2 find v(xmacro.xarray.xcol15.xcell15.qb) at=$&t_cross
let d2 = q2 - qb2
meas tran q3 find v(xmacro.xarray.xcol7.xcell8.q) at=$&t_cross
meas tran qb3 find v(xmacro.xarray.xcol7.xcell8.qb) at=$&t_cross
let d3 = q3 - qb3
compose diffs values $&d1 $&d2 $&d3
let err = vecmax(abs(diffs - v(target)[0]))

* worst over the seven power-ups, in mV and in steps of VDD/256
compose errors values $&tran1.err $&tran2.err $&tran3.err $&tran4.err $&tran5.err $&tran6.err $&tran7.err
let release_err_mv = vecmax(errors)*1e3
let release_err_lsb = vecmax(errors)/(v(vdd)[0]/256)
print release_err_mv release_err_lsb
.endc
.end
