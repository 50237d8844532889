modest-key retention leakage: array powered and holding its start-up state, clock stopped

* supplies: the macro alone on vdd
vdd vdd 0 {vdd}
vio vio 0 {vdd}

* input sources, made by benches/stimulus.py
.param level={vdd}
.include $ROOT/build/leakage/stimulus.inc
.csparam stop={stop_ns*1e-9}
.csparam idle={(stop_ns-60)*1e-9}

.include benches/macro_fixture.inc

.save i(vdd) v(xmacro.xarray.vdda)

.control
tran 2n $&stop 0 0.1n
* the last three cycles of the idle stretch, once the clock has stopped
meas tran i_avg avg i(vdd) from=$&idle to=$&stop
let i_retention_na = -i_avg*1e9
meas tran vdda_hold find v(xmacro.xarray.vdda) at=$&stop
print i_retention_na vdda_hold
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
