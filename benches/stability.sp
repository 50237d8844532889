modest-key stability: enrollment at 27 C and 1.20 V, plain power-ups at -40 and 85 C

* supplies: 1.20 V for the enrollment, then the corner's own
.param enroll=1
.param supply={enroll*1.2+(1-enroll)*vdd}
vdd vdd 0 {supply}
vio vio 0 {supply}

* skew mode and the datasheet code, set by alterparam before each power-up
.include circuits/datasheet_skew.param
.param mode0=0 mode1=0 code=datasheet_skew

* input sources, made by benches/stimulus.py
.param level={supply}
.include $ROOT/build/powerup/stimulus.inc
.csparam stop={stop_ns*1e-9}
.csparam release={release_ns*1e-9}
* each power-up ends once VDDA passes 0.9 of its supply, with every cell resolved; stop_ns is the bound, that
* level at the slowest corner
.csparam vend_enroll={0.9*1.2}
.csparam vend_corner={0.9*vdd}

.include benches/array_fixture.inc

* what benches/stability_post.py reads
.include benches/array_nodes.inc
.save v(xarray.vdda) v(xarray.vsk)

* each case's temperature and supply, which benches/stability_post.py checks: reset reloads the deck and with
* it the corner's .temp, so every case sets its temperature after its reset
btemp tsense 0 v=temper
.save v(tsense) v(vdd)

.control
set wr_singlescale
set wr_vecnames
* each power-up keeps its waveforms on the 2 ns grid of its transient (option interp, set again after every
* reset), so that one that stops early is written only as far as it ran

* enrollment at 27 C and 1.20 V
option temp=27
option interp
stop when v(xarray.vdda) > $&vend_enroll
tran 2n $&stop 0 0.1n
wrdata enroll_plain.dat all
alterparam mode0=1
reset
option temp=27
option interp
stop when v(xarray.vdda) > $&vend_enroll
tran 2n $&stop 0 0.1n
meas tran vsk_v find v(xarray.vsk) at=$&release
let vsk_mv = vsk_v*1e3
print vsk_mv
wrdata enroll_zero.dat all
alterparam mode0=0
alterparam mode1=1
reset
option temp=27
option interp
stop when v(xarray.vdda) > $&vend_enroll
tran 2n $&stop 0 0.1n
wrdata enroll_one.dat all

* plain power-ups at the corner's supply and both temperature ends
alterparam mode1=0
alterparam enroll=0
reset
option temp=-40
option interp
stop when v(xarray.vdda) > $&vend_corner
tran 2n $&stop 0 0.1n
wrdata cold.dat all
reset
option temp=85
option interp
stop when v(xarray.vdda) > $&vend_corner
tran 2n $&stop 0 0.1n
wrdata hot.dat all
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
