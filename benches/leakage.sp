modest-key retention leakage: array powered and holding its start-up state, clock stopped

* supplies: the macro alone on vdd
vdd vdd 0 {vdd}
vio vio 0 {vdd}

* input sources, made by benches/stimulus.py
.param level={vdd}
.include $ROOT/build/leakage/stimulus.inc

.include benches/macro_fixture.inc

.tran 2n 980n
.save i(vdd) v(xmacro.xarray.vdda)

.control
run
meas tran i_avg avg i(vdd) from=760n to=960n
let i_retention_na = -i_avg*1e9
meas tran vdda_hold find v(xmacro.xarray.vdda) at=960n
print i_retention_na vdda_hold
.endc
.end
