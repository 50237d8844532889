modest-key release: cell node difference when VDDA crosses 0.3 V, against the skew target

* supplies
vdd vdd 0 {vdd}
vio vio 0 {vdd}

* skew mode and code, set by alterparam before each power-up
.include circuits/datasheet_skew.param
.param mode0=0 mode1=0 code=0
.csparam datasheet={datasheet_skew}

* input sources, made by benches/stimulus.py
.param level={vdd}
.include $ROOT/build/release/stimulus.inc
.csparam stop={stop_ns*1e-9}
* each case ends once VDDA passes this level, just after the 0.3 V that the post script reads; stop_ns is the
* bound, VDDA past 0.3 V at the slowest corner
.csparam vend=0.32

.include benches/array_fixture.inc

* the case, written beside the waveforms so that the post script can check it
vsign skew_sign 0 {mode1-mode0}
vcode skew_code 0 {code}

* what benches/release_post.py reads
.save v(vdd) v(xarray.vdda) v(skew_sign) v(skew_code)
.save v(xarray.xcol0.xcell0_q) v(xarray.xcol0.xcell0_qb) v(xarray.xcol0.xcell15_q) v(xarray.xcol0.xcell15_qb) v(xarray.xcol15.xcell0_q) v(xarray.xcol15.xcell0_qb) v(xarray.xcol15.xcell15_q) v(xarray.xcol15.xcell15_qb) v(xarray.xcol7.xcell8_q) v(xarray.xcol7.xcell8_qb) v(xarray.xcol8.xcell7_q) v(xarray.xcol8.xcell7_qb) v(xarray.xcol3.xcell12_q) v(xarray.xcol3.xcell12_qb) v(xarray.xcol12.xcell3_q) v(xarray.xcol12.xcell3_qb)

.control
set wr_singlescale
set wr_vecnames

* plain
alterparam mode0=0
alterparam mode1=0
alterparam code=0
reset
stop when v(xarray.vdda) > $&vend
tran 1n $&stop 0 0.1n
wrdata release_plain.dat all

* toward 0, code 0
alterparam mode0=1
alterparam mode1=0
alterparam code=0
reset
stop when v(xarray.vdda) > $&vend
tran 1n $&stop 0 0.1n
wrdata release_zero_c0.dat all

* toward 0, datasheet code
alterparam mode0=1
alterparam mode1=0
alterparam code=$&datasheet
reset
stop when v(xarray.vdda) > $&vend
tran 1n $&stop 0 0.1n
wrdata release_zero_datasheet.dat all

* toward 0, code 15
alterparam mode0=1
alterparam mode1=0
alterparam code=15
reset
stop when v(xarray.vdda) > $&vend
tran 1n $&stop 0 0.1n
wrdata release_zero_c15.dat all

* toward 1, code 0
alterparam mode0=0
alterparam mode1=1
alterparam code=0
reset
stop when v(xarray.vdda) > $&vend
tran 1n $&stop 0 0.1n
wrdata release_one_c0.dat all

* toward 1, datasheet code
alterparam mode0=0
alterparam mode1=1
alterparam code=$&datasheet
reset
stop when v(xarray.vdda) > $&vend
tran 1n $&stop 0 0.1n
wrdata release_one_datasheet.dat all

* toward 1, code 15
alterparam mode0=0
alterparam mode1=1
alterparam code=15
reset
stop when v(xarray.vdda) > $&vend
tran 1n $&stop 0 0.1n
wrdata release_one_c15.dat all
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
