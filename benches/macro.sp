modest-key macro: power-ups, write and read-back

* supplies: the macro alone on vdd, so its current is the read current
vdd vdd 0 {vdd}
vio vio 0 {vdd}

* input sources, made by benches/stimulus.py
.param level={vdd}
.include $ROOT/build/macro/stimulus.inc

.include benches/macro_fixture.inc

.tran 2n {stop_ns*1n} 0 0.1n

* what the post script reads
.include benches/cell_nodes.inc
.save v(vdd) v(clk) v(pwr_en) v(we) v(xmacro.xarray.vdda) v(xmacro.sae) i(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
run
let half = v(vdd)[0]/2

* clock to read data on the second read-back, where every bit toggles (row 1 holds the inverse of row 0)
meas tran t_readback when v(we)=$&half fall=1
let from = t_readback + 25e-9
let worst = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran tcq$bit trig v(clk) val=$&half td=$&from rise=1 targ v(q$bit) val=$&half td=$&from cross=1
  if tcq$bit > worst
    let worst = tcq$bit
    set slowest = $bit
  end
end
let t_clk_q_ns = worst*1e9
print t_clk_q_ns
echo "slowest_bit = $slowest"

* the slowest bit's read at the simulator's own time points, for the datasheet's plot of one read
set wr_singlescale
set wr_vecnames
wrdata macro_read.dat v(clk) v(xmacro.sae) v(q$slowest)

* running charge, so the post script can average the current exactly
let charge = integ(-i(vdd))
* the waveforms on the 2 ns grid of the transient, scalars left out
linearize
wrdata macro.dat all
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
