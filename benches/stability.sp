modest-key stability: enrollment at 27 C and 1.20 V, plain power-ups at -40 and 85 C

.include circuits/datasheet_skew.param

* supplies: 1.20 V for the enrollment, then the corner's own
.param enroll=1
.param supply={enroll*1.2+(1-enroll)*vdd}
vdd vdd 0 {supply}
vio vio 0 {supply}

* input sources, made by benches/stimulus.py
.param level={supply}
.include $ROOT/build/powerup/stimulus.inc

* skew mode and the datasheet code
.param mode0=0 mode1=0
vmode0 skew_mode0_a 0 {supply*mode0}
vmode1 skew_mode1_a 0 {supply*mode1}
vskew0 skew0_a 0 {supply*(datasheet_skew-2*floor(datasheet_skew/2))}
vskew1 skew1_a 0 {supply*(floor(datasheet_skew/2)-2*floor(datasheet_skew/4))}
vskew2 skew2_a 0 {supply*(floor(datasheet_skew/4)-2*floor(datasheet_skew/8))}
vskew3 skew3_a 0 {supply*floor(datasheet_skew/8)}

.include benches/macro_fixture.inc

.tran 10n 640n
.include benches/cell_nodes.inc
.save v(xmacro.xarray.vdda) v(xmacro.xarray.vsk)

.control
set wr_singlescale
set wr_vecnames

* enrollment at 27 C and 1.20 V
option temp=27
run
meas tran vsk_v find v(xmacro.xarray.vsk) at=200n
let vsk_mv = vsk_v*1e3
print vsk_mv
linearize
wrdata enroll_plain.dat all
alterparam mode0=1
reset
option temp=27
run
linearize
wrdata enroll_zero.dat all
alterparam mode0=0
alterparam mode1=1
reset
option temp=27
run
linearize
wrdata enroll_one.dat all

* plain power-ups at the corner's supply and both temperature ends
alterparam mode1=0
alterparam enroll=0
reset
option temp=-40
run
linearize
wrdata cold.dat all
option temp=85
run
linearize
wrdata hot.dat all
.endc
.end
