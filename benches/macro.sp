modest-key macro: power-ups, write and read-back

* supplies: the macro alone on vdd, so its current is the read current
vdd vdd 0 {vdd}
vio vio 0 {vdd}

* input sources, made by benches/stimulus.py
.param level={vdd}
.include $ROOT/build/macro/stimulus.inc

.include benches/macro_fixture.inc

.tran 2n 2360n 0 0.5n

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
  end
end
let t_clk_q_ns = worst*1e9
print t_clk_q_ns

* running charge, so the post script can average the current exactly
let charge = integ(-i(vdd))
linearize v(clk) v(pwr_en) v(xmacro.xarray.vdda) v(xmacro.sae) charge v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xmacro.xarray.xcol0.xcell0.q) v(xmacro.xarray.xcol0.xcell0.qb) v(xmacro.xarray.xcol0.xcell1.q) v(xmacro.xarray.xcol0.xcell1.qb) v(xmacro.xarray.xcol0.xcell2.q) v(xmacro.xarray.xcol0.xcell2.qb) v(xmacro.xarray.xcol0.xcell3.q) v(xmacro.xarray.xcol0.xcell3.qb) v(xmacro.xarray.xcol0.xcell4.q) v(xmacro.xarray.xcol0.xcell4.qb) v(xmacro.xarray.xcol0.xcell5.q) v(xmacro.xarray.xcol0.xcell5.qb) v(xmacro.xarray.xcol0.xcell6.q) v(xmacro.xarray.xcol0.xcell6.qb) v(xmacro.xarray.xcol0.xcell7.q) v(xmacro.xarray.xcol0.xcell7.qb) v(xmacro.xarray.xcol0.xcell8.q) v(xmacro.xarray.xcol0.xcell8.qb) v(xmacro.xarray.xcol0.xcell9.q) v(xmacro.xarray.xcol0.xcell9.qb) v(xmacro.xarray.xcol0.xcell10.q) v(xmacro.xarray.xcol0.xcell10.qb) v(xmacro.xarray.xcol0.xcell11.q) v(xmacro.xarray.xcol0.xcell11.qb) v(xmacro.xarray.xcol0.xcell12.q) v(xmacro.xarray.xcol0.xcell12.qb) v(xmacro.xarray.xcol0.xcell13.q) v(xmacro.xarray.xcol0.xcell13.qb) v(xmacro.xarray.xcol0.xcell14.q) v(xmacro.xarray.xcol0.xcell14.qb) v(xmacro.xarray.xcol0.xcell15.q) v(xmacro.xarray.xcol0.xcell15.qb) v(xmacro.xarray.xcol1.xcell0.q) v(xmacro.xarray.xcol1.xcell0.qb) v(xmacro.xarray.xcol1.xcell1.q) v(xmacro.xarray.xcol1.xcell1.qb) v(xmacro.xarray.xcol1.xcell2.q) v(xmacro.xarray.xcol1.xcell2.qb) v(xmacro.xarray.xcol1.xcell3.q) v(xmacro.xarray.xcol1.xcell3.qb) v(xmacro.xarray.xcol1.xcell4.q) v(xmacro.xarray.xcol1.xcell4.qb) v(xmacro.xarray.xcol1.xcell5.q) v(xmacro.xarray.xcol1.xcell5.qb) v(xmacro.xarray.xcol1.xcell6.q) v(xmacro.xarray.xcol1.xcell6.qb) v(xmacro.xarray.xcol1.xcell7.q) v(xmacro.xarray.xcol1.xcell7.qb) v(xmacro.xarray.xcol1.xcell8.q) v(xmacro.xarray.xcol1.xcell8.qb) v(xmacro.xarray.xcol1.xcell9.q) v(xmacro.xarray.xcol1.xcell9.qb) v(xmacro.xarray.xcol1.xcell10.q) v(xmacro.xarray.xcol1.xcell10.qb) v(xmacro.xarray.xcol1.xcell11.q) v(xmacro.xarray.xcol1.xcell11.qb) v(xmacro.xarray.xcol1.xcell12.q) v(xmacro.xarray.xcol1.xcell12.qb) v(xmacro.xarray.xcol1.xcell13.q) v(xmacro.xarray.xcol1.xcell13.qb) v(xmacro.xarray.xcol1.xcell14.q) v(xmacro.xarray.xcol1.xcell14.qb) v(xmacro.xarray.xcol1.xcell15.q) v(xmacro.xarray.xcol1.xcell15.qb) v(xmacro.xarray.xcol2.xcell0.q) v(xmacro.xarray.xcol2.xcell0.qb) v(xmacro.xarray.xcol2.xcell1.q) v(xmacro.xarray.xcol2.xcell1.qb) v(xmacro.xarray.xcol2.xcell2.q) v(xmacro.xarray.xcol2.xcell2.qb) v(xmacro.xarray.xcol2.xcell3.q) v(xmacro.xarray.xcol2.xcell3.qb) v(xmacro.xarray.xcol2.xcell4.q) v(xmacro.xarray.xcol2.xcell4.qb) v(xmacro.xarray.xcol2.xcell5.q) v(xmacro.xarray.xcol2.xcell5.qb) v(xmacro.xarray.xcol2.xcell6.q) v(xmacro.xarray.xcol2.xcell6.qb) v(xmacro.xarray.xcol2.xcell7.q) v(xmacro.xarray.xcol2.xcell7.qb) v(xmacro.xarray.xcol2.xcell8.q) v(xmacro.xarray.xcol2.xcell8.qb) v(xmacro.xarray.xcol2.xcell9.q) v(xmacro.xarray.xcol2.xcell9.qb) v(xmacro.xarray.xcol2.xcell10.q) v(xmacro.xarray.xcol2.xcell10.qb) v(xmacro.xarray.xcol2.xcell11.q) v(xmacro.xarray.xcol2.xcell11.qb) v(xmacro.xarray.xcol2.xcell12.q) v(xmacro.xarray.xcol2.xcell12.qb) v(xmacro.xarray.xcol2.xcell13.q) v(xmacro.xarray.xcol2.xcell13.qb) v(xmacro.xarray.xcol2.xcell14.q) v(xmacro.xarray.xcol2.xcell14.qb) v(xmacro.xarray.xcol2.xcell15.q) v(xmacro.xarray.xcol2.xcell15.qb) v(xmacro.xarray.xcol3.xcell0.q) v(xmacro.xarray.xcol3.xcell0.qb) v(xmacro.xarray.xcol3.xcell1.q) v(xmacro.xarray.xcol3.xcell1.qb) v(xmacro.xarray.xcol3.xcell2.q) v(xmacro.xarray.xcol3.xcell2.qb) v(xmacro.xarray.xcol3.xcell3.q) v(xmacro.xarray.xcol3.xcell3.qb) v(xmacro.xarray.xcol3.xcell4.q) v(xmacro.xarray.xcol3.xcell4.qb) v(xmacro.xarray.xcol3.xcell5.q) v(xmacro.xarray.xcol3.xcell5.qb) v(xmacro.xarray.xcol3.xcell6.q) v(xmacro.xarray.xcol3.xcell6.qb) v(xmacro.xarray.xcol3.xcell7.q) v(xmacro.xarray.xcol3.xcell7.qb) v(xmacro.xarray.xcol3.xcell8.q) v(xmacro.xarray.xcol3.xcell8.qb) v(xmacro.xarray.xcol3.xcell9.q) v(xmacro.xarray.xcol3.xcell9.qb) v(xmacro.xarray.xcol3.xcell10.q) v(xmacro.xarray.xcol3.xcell10.qb) v(xmacro.xarray.xcol3.xcell11.q) v(xmacro.xarray.xcol3.xcell11.qb) v(xmacro.xarray.xcol3.xcell12.q) v(xmacro.xarray.xcol3.xcell12.qb) v(xmacro.xarray.xcol3.xcell13.q) v(xmacro.xarray.xcol3.xcell13.qb) v(xmacro.xarray.xcol3.xcell14.q) v(xmacro.xarray.xcol3.xcell14.qb) v(xmacro.xarray.xcol3.xcell15.q) v(xmacro.xarray.xcol3.xcell15.qb) v(xmacro.xarray.xcol4.xcell0.q) v(xmacro.xarray.xcol4.xcell0.qb) v(xmacro.xarray.xcol4.xcell1.q) v(xmacro.xarray.xcol4.xcell1.qb) v(xmacro.xarray.xcol4.xcell2.q) v(xmacro.xarray.xcol4.xcell2.qb) v(xmacro.xarray.xcol4.xcell3.q) v(xmacro.xarray.xcol4.xcell3.qb) v(xmacro.xarray.xcol4.xcell4.q) v(xmacro.xarray.xcol4.xcell4.qb) v(xmacro.xarray.xcol4.xcell5.q) v(xmacro.xarray.xcol4.xcell5.qb) v(xmacro.xarray.xcol4.xcell6.q) v(xmacro.xarray.xcol4.xcell6.qb) v(xmacro.xarray.xcol4.xcell7.q) v(xmacro.xarray.xcol4.xcell7.qb) v(xmacro.xarray.xcol4.xcell8.q) v(xmacro.xarray.xcol4.xcell8.qb) v(xmacro.xarray.xcol4.xcell9.q) v(xmacro.xarray.xcol4.xcell9.qb) v(xmacro.xarray.xcol4.xcell10.q) v(xmacro.xarray.xcol4.xcell10.qb) v(xmacro.xarray.xcol4.xcell11.q) v(xmacro.xarray.xcol4.xcell11.qb) v(xmacro.xarray.xcol4.xcell12.q) v(xmacro.xarray.xcol4.xcell12.qb) v(xmacro.xarray.xcol4.xcell13.q) v(xmacro.xarray.xcol4.xcell13.qb) v(xmacro.xarray.xcol4.xcell14.q) v(xmacro.xarray.xcol4.xcell14.qb) v(xmacro.xarray.xcol4.xcell15.q) v(xmacro.xarray.xcol4.xcell15.qb) v(xmacro.xarray.xcol5.xcell0.q) v(xmacro.xarray.xcol5.xcell0.qb) v(xmacro.xarray.xcol5.xcell1.q) v(xmacro.xarray.xcol5.xcell1.qb) v(xmacro.xarray.xcol5.xcell2.q) v(xmacro.xarray.xcol5.xcell2.qb) v(xmacro.xarray.xcol5.xcell3.q) v(xmacro.xarray.xcol5.xcell3.qb) v(xmacro.xarray.xcol5.xcell4.q) v(xmacro.xarray.xcol5.xcell4.qb) v(xmacro.xarray.xcol5.xcell5.q) v(xmacro.xarray.xcol5.xcell5.qb) v(xmacro.xarray.xcol5.xcell6.q) v(xmacro.xarray.xcol5.xcell6.qb) v(xmacro.xarray.xcol5.xcell7.q) v(xmacro.xarray.xcol5.xcell7.qb) v(xmacro.xarray.xcol5.xcell8.q) v(xmacro.xarray.xcol5.xcell8.qb) v(xmacro.xarray.xcol5.xcell9.q) v(xmacro.xarray.xcol5.xcell9.qb) v(xmacro.xarray.xcol5.xcell10.q) v(xmacro.xarray.xcol5.xcell10.qb) v(xmacro.xarray.xcol5.xcell11.q) v(xmacro.xarray.xcol5.xcell11.qb) v(xmacro.xarray.xcol5.xcell12.q) v(xmacro.xarray.xcol5.xcell12.qb) v(xmacro.xarray.xcol5.xcell13.q) v(xmacro.xarray.xcol5.xcell13.qb) v(xmacro.xarray.xcol5.xcell14.q) v(xmacro.xarray.xcol5.xcell14.qb) v(xmacro.xarray.xcol5.xcell15.q) v(xmacro.xarray.xcol5.xcell15.qb) v(xmacro.xarray.xcol6.xcell0.q) v(xmacro.xarray.xcol6.xcell0.qb) v(xmacro.xarray.xcol6.xcell1.q) v(xmacro.xarray.xcol6.xcell1.qb) v(xmacro.xarray.xcol6.xcell2.q) v(xmacro.xarray.xcol6.xcell2.qb) v(xmacro.xarray.xcol6.xcell3.q) v(xmacro.xarray.xcol6.xcell3.qb) v(xmacro.xarray.xcol6.xcell4.q) v(xmacro.xarray.xcol6.xcell4.qb) v(xmacro.xarray.xcol6.xcell5.q) v(xmacro.xarray.xcol6.xcell5.qb) v(xmacro.xarray.xcol6.xcell6.q) v(xmacro.xarray.xcol6.xcell6.qb) v(xmacro.xarray.xcol6.xcell7.q) v(xmacro.xarray.xcol6.xcell7.qb) v(xmacro.xarray.xcol6.xcell8.q) v(xmacro.xarray.xcol6.xcell8.qb) v(xmacro.xarray.xcol6.xcell9.q) v(xmacro.xarray.xcol6.xcell9.qb) v(xmacro.xarray.xcol6.xcell10.q) v(xmacro.xarray.xcol6.xcell10.qb) v(xmacro.xarray.xcol6.xcell11.q) v(xmacro.xarray.xcol6.xcell11.qb) v(xmacro.xarray.xcol6.xcell12.q) v(xmacro.xarray.xcol6.xcell12.qb) v(xmacro.xarray.xcol6.xcell13.q) v(xmacro.xarray.xcol6.xcell13.qb) v(xmacro.xarray.xcol6.xcell14.q) v(xmacro.xarray.xcol6.xcell14.qb) v(xmacro.xarray.xcol6.xcell15.q) v(xmacro.xarray.xcol6.xcell15.qb) v(xmacro.xarray.xcol7.xcell0.q) v(xmacro.xarray.xcol7.xcell0.qb) v(xmacro.xarray.xcol7.xcell1.q) v(xmacro.xarray.xcol7.xcell1.qb) v(xmacro.xarray.xcol7.xcell2.q) v(xmacro.xarray.xcol7.xcell2.qb) v(xmacro.xarray.xcol7.xcell3.q) v(xmacro.xarray.xcol7.xcell3.qb) v(xmacro.xarray.xcol7.xcell4.q) v(xmacro.xarray.xcol7.xcell4.qb) v(xmacro.xarray.xcol7.xcell5.q) v(xmacro.xarray.xcol7.xcell5.qb) v(xmacro.xarray.xcol7.xcell6.q) v(xmacro.xarray.xcol7.xcell6.qb) v(xmacro.xarray.xcol7.xcell7.q) v(xmacro.xarray.xcol7.xcell7.qb) v(xmacro.xarray.xcol7.xcell8.q) v(xmacro.xarray.xcol7.xcell8.qb) v(xmacro.xarray.xcol7.xcell9.q) v(xmacro.xarray.xcol7.xcell9.qb) v(xmacro.xarray.xcol7.xcell10.q) v(xmacro.xarray.xcol7.xcell10.qb) v(xmacro.xarray.xcol7.xcell11.q) v(xmacro.xarray.xcol7.xcell11.qb) v(xmacro.xarray.xcol7.xcell12.q) v(xmacro.xarray.xcol7.xcell12.qb) v(xmacro.xarray.xcol7.xcell13.q) v(xmacro.xarray.xcol7.xcell13.qb) v(xmacro.xarray.xcol7.xcell14.q) v(xmacro.xarray.xcol7.xcell14.qb) v(xmacro.xarray.xcol7.xcell15.q) v(xmacro.xarray.xcol7.xcell15.qb) v(xmacro.xarray.xcol8.xcell0.q) v(xmacro.xarray.xcol8.xcell0.qb) v(xmacro.xarray.xcol8.xcell1.q) v(xmacro.xarray.xcol8.xcell1.qb) v(xmacro.xarray.xcol8.xcell2.q) v(xmacro.xarray.xcol8.xcell2.qb) v(xmacro.xarray.xcol8.xcell3.q) v(xmacro.xarray.xcol8.xcell3.qb) v(xmacro.xarray.xcol8.xcell4.q) v(xmacro.xarray.xcol8.xcell4.qb) v(xmacro.xarray.xcol8.xcell5.q) v(xmacro.xarray.xcol8.xcell5.qb) v(xmacro.xarray.xcol8.xcell6.q) v(xmacro.xarray.xcol8.xcell6.qb) v(xmacro.xarray.xcol8.xcell7.q) v(xmacro.xarray.xcol8.xcell7.qb) v(xmacro.xarray.xcol8.xcell8.q) v(xmacro.xarray.xcol8.xcell8.qb) v(xmacro.xarray.xcol8.xcell9.q) v(xmacro.xarray.xcol8.xcell9.qb) v(xmacro.xarray.xcol8.xcell10.q) v(xmacro.xarray.xcol8.xcell10.qb) v(xmacro.xarray.xcol8.xcell11.q) v(xmacro.xarray.xcol8.xcell11.qb) v(xmacro.xarray.xcol8.xcell12.q) v(xmacro.xarray.xcol8.xcell12.qb) v(xmacro.xarray.xcol8.xcell13.q) v(xmacro.xarray.xcol8.xcell13.qb) v(xmacro.xarray.xcol8.xcell14.q) v(xmacro.xarray.xcol8.xcell14.qb) v(xmacro.xarray.xcol8.xcell15.q) v(xmacro.xarray.xcol8.xcell15.qb) v(xmacro.xarray.xcol9.xcell0.q) v(xmacro.xarray.xcol9.xcell0.qb) v(xmacro.xarray.xcol9.xcell1.q) v(xmacro.xarray.xcol9.xcell1.qb) v(xmacro.xarray.xcol9.xcell2.q) v(xmacro.xarray.xcol9.xcell2.qb) v(xmacro.xarray.xcol9.xcell3.q) v(xmacro.xarray.xcol9.xcell3.qb) v(xmacro.xarray.xcol9.xcell4.q) v(xmacro.xarray.xcol9.xcell4.qb) v(xmacro.xarray.xcol9.xcell5.q) v(xmacro.xarray.xcol9.xcell5.qb) v(xmacro.xarray.xcol9.xcell6.q) v(xmacro.xarray.xcol9.xcell6.qb) v(xmacro.xarray.xcol9.xcell7.q) v(xmacro.xarray.xcol9.xcell7.qb) v(xmacro.xarray.xcol9.xcell8.q) v(xmacro.xarray.xcol9.xcell8.qb) v(xmacro.xarray.xcol9.xcell9.q) v(xmacro.xarray.xcol9.xcell9.qb) v(xmacro.xarray.xcol9.xcell10.q) v(xmacro.xarray.xcol9.xcell10.qb) v(xmacro.xarray.xcol9.xcell11.q) v(xmacro.xarray.xcol9.xcell11.qb) v(xmacro.xarray.xcol9.xcell12.q) v(xmacro.xarray.xcol9.xcell12.qb) v(xmacro.xarray.xcol9.xcell13.q) v(xmacro.xarray.xcol9.xcell13.qb) v(xmacro.xarray.xcol9.xcell14.q) v(xmacro.xarray.xcol9.xcell14.qb) v(xmacro.xarray.xcol9.xcell15.q) v(xmacro.xarray.xcol9.xcell15.qb) v(xmacro.xarray.xcol10.xcell0.q) v(xmacro.xarray.xcol10.xcell0.qb) v(xmacro.xarray.xcol10.xcell1.q) v(xmacro.xarray.xcol10.xcell1.qb) v(xmacro.xarray.xcol10.xcell2.q) v(xmacro.xarray.xcol10.xcell2.qb) v(xmacro.xarray.xcol10.xcell3.q) v(xmacro.xarray.xcol10.xcell3.qb) v(xmacro.xarray.xcol10.xcell4.q) v(xmacro.xarray.xcol10.xcell4.qb) v(xmacro.xarray.xcol10.xcell5.q) v(xmacro.xarray.xcol10.xcell5.qb) v(xmacro.xarray.xcol10.xcell6.q) v(xmacro.xarray.xcol10.xcell6.qb) v(xmacro.xarray.xcol10.xcell7.q) v(xmacro.xarray.xcol10.xcell7.qb) v(xmacro.xarray.xcol10.xcell8.q) v(xmacro.xarray.xcol10.xcell8.qb) v(xmacro.xarray.xcol10.xcell9.q) v(xmacro.xarray.xcol10.xcell9.qb) v(xmacro.xarray.xcol10.xcell10.q) v(xmacro.xarray.xcol10.xcell10.qb) v(xmacro.xarray.xcol10.xcell11.q) v(xmacro.xarray.xcol10.xcell11.qb) v(xmacro.xarray.xcol10.xcell12.q) v(xmacro.xarray.xcol10.xcell12.qb) v(xmacro.xarray.xcol10.xcell13.q) v(xmacro.xarray.xcol10.xcell13.qb) v(xmacro.xarray.xcol10.xcell14.q) v(xmacro.xarray.xcol10.xcell14.qb) v(xmacro.xarray.xcol10.xcell15.q) v(xmacro.xarray.xcol10.xcell15.qb) v(xmacro.xarray.xcol11.xcell0.q) v(xmacro.xarray.xcol11.xcell0.qb) v(xmacro.xarray.xcol11.xcell1.q) v(xmacro.xarray.xcol11.xcell1.qb) v(xmacro.xarray.xcol11.xcell2.q) v(xmacro.xarray.xcol11.xcell2.qb) v(xmacro.xarray.xcol11.xcell3.q) v(xmacro.xarray.xcol11.xcell3.qb) v(xmacro.xarray.xcol11.xcell4.q) v(xmacro.xarray.xcol11.xcell4.qb) v(xmacro.xarray.xcol11.xcell5.q) v(xmacro.xarray.xcol11.xcell5.qb) v(xmacro.xarray.xcol11.xcell6.q) v(xmacro.xarray.xcol11.xcell6.qb) v(xmacro.xarray.xcol11.xcell7.q) v(xmacro.xarray.xcol11.xcell7.qb) v(xmacro.xarray.xcol11.xcell8.q) v(xmacro.xarray.xcol11.xcell8.qb) v(xmacro.xarray.xcol11.xcell9.q) v(xmacro.xarray.xcol11.xcell9.qb) v(xmacro.xarray.xcol11.xcell10.q) v(xmacro.xarray.xcol11.xcell10.qb) v(xmacro.xarray.xcol11.xcell11.q) v(xmacro.xarray.xcol11.xcell11.qb) v(xmacro.xarray.xcol11.xcell12.q) v(xmacro.xarray.xcol11.xcell12.qb) v(xmacro.xarray.xcol11.xcell13.q) v(xmacro.xarray.xcol11.xcell13.qb) v(xmacro.xarray.xcol11.xcell14.q) v(xmacro.xarray.xcol11.xcell14.qb) v(xmacro.xarray.xcol11.xcell15.q) v(xmacro.xarray.xcol11.xcell15.qb) v(xmacro.xarray.xcol12.xcell0.q) v(xmacro.xarray.xcol12.xcell0.qb) v(xmacro.xarray.xcol12.xcell1.q) v(xmacro.xarray.xcol12.xcell1.qb) v(xmacro.xarray.xcol12.xcell2.q) v(xmacro.xarray.xcol12.xcell2.qb) v(xmacro.xarray.xcol12.xcell3.q) v(xmacro.xarray.xcol12.xcell3.qb) v(xmacro.xarray.xcol12.xcell4.q) v(xmacro.xarray.xcol12.xcell4.qb) v(xmacro.xarray.xcol12.xcell5.q) v(xmacro.xarray.xcol12.xcell5.qb) v(xmacro.xarray.xcol12.xcell6.q) v(xmacro.xarray.xcol12.xcell6.qb) v(xmacro.xarray.xcol12.xcell7.q) v(xmacro.xarray.xcol12.xcell7.qb) v(xmacro.xarray.xcol12.xcell8.q) v(xmacro.xarray.xcol12.xcell8.qb) v(xmacro.xarray.xcol12.xcell9.q) v(xmacro.xarray.xcol12.xcell9.qb) v(xmacro.xarray.xcol12.xcell10.q) v(xmacro.xarray.xcol12.xcell10.qb) v(xmacro.xarray.xcol12.xcell11.q) v(xmacro.xarray.xcol12.xcell11.qb) v(xmacro.xarray.xcol12.xcell12.q) v(xmacro.xarray.xcol12.xcell12.qb) v(xmacro.xarray.xcol12.xcell13.q) v(xmacro.xarray.xcol12.xcell13.qb) v(xmacro.xarray.xcol12.xcell14.q) v(xmacro.xarray.xcol12.xcell14.qb) v(xmacro.xarray.xcol12.xcell15.q) v(xmacro.xarray.xcol12.xcell15.qb) v(xmacro.xarray.xcol13.xcell0.q) v(xmacro.xarray.xcol13.xcell0.qb) v(xmacro.xarray.xcol13.xcell1.q) v(xmacro.xarray.xcol13.xcell1.qb) v(xmacro.xarray.xcol13.xcell2.q) v(xmacro.xarray.xcol13.xcell2.qb) v(xmacro.xarray.xcol13.xcell3.q) v(xmacro.xarray.xcol13.xcell3.qb) v(xmacro.xarray.xcol13.xcell4.q) v(xmacro.xarray.xcol13.xcell4.qb) v(xmacro.xarray.xcol13.xcell5.q) v(xmacro.xarray.xcol13.xcell5.qb) v(xmacro.xarray.xcol13.xcell6.q) v(xmacro.xarray.xcol13.xcell6.qb) v(xmacro.xarray.xcol13.xcell7.q) v(xmacro.xarray.xcol13.xcell7.qb) v(xmacro.xarray.xcol13.xcell8.q) v(xmacro.xarray.xcol13.xcell8.qb) v(xmacro.xarray.xcol13.xcell9.q) v(xmacro.xarray.xcol13.xcell9.qb) v(xmacro.xarray.xcol13.xcell10.q) v(xmacro.xarray.xcol13.xcell10.qb) v(xmacro.xarray.xcol13.xcell11.q) v(xmacro.xarray.xcol13.xcell11.qb) v(xmacro.xarray.xcol13.xcell12.q) v(xmacro.xarray.xcol13.xcell12.qb) v(xmacro.xarray.xcol13.xcell13.q) v(xmacro.xarray.xcol13.xcell13.qb) v(xmacro.xarray.xcol13.xcell14.q) v(xmacro.xarray.xcol13.xcell14.qb) v(xmacro.xarray.xcol13.xcell15.q) v(xmacro.xarray.xcol13.xcell15.qb) v(xmacro.xarray.xcol14.xcell0.q) v(xmacro.xarray.xcol14.xcell0.qb) v(xmacro.xarray.xcol14.xcell1.q) v(xmacro.xarray.xcol14.xcell1.qb) v(xmacro.xarray.xcol14.xcell2.q) v(xmacro.xarray.xcol14.xcell2.qb) v(xmacro.xarray.xcol14.xcell3.q) v(xmacro.xarray.xcol14.xcell3.qb) v(xmacro.xarray.xcol14.xcell4.q) v(xmacro.xarray.xcol14.xcell4.qb) v(xmacro.xarray.xcol14.xcell5.q) v(xmacro.xarray.xcol14.xcell5.qb) v(xmacro.xarray.xcol14.xcell6.q) v(xmacro.xarray.xcol14.xcell6.qb) v(xmacro.xarray.xcol14.xcell7.q) v(xmacro.xarray.xcol14.xcell7.qb) v(xmacro.xarray.xcol14.xcell8.q) v(xmacro.xarray.xcol14.xcell8.qb) v(xmacro.xarray.xcol14.xcell9.q) v(xmacro.xarray.xcol14.xcell9.qb) v(xmacro.xarray.xcol14.xcell10.q) v(xmacro.xarray.xcol14.xcell10.qb) v(xmacro.xarray.xcol14.xcell11.q) v(xmacro.xarray.xcol14.xcell11.qb) v(xmacro.xarray.xcol14.xcell12.q) v(xmacro.xarray.xcol14.xcell12.qb) v(xmacro.xarray.xcol14.xcell13.q) v(xmacro.xarray.xcol14.xcell13.qb) v(xmacro.xarray.xcol14.xcell14.q) v(xmacro.xarray.xcol14.xcell14.qb) v(xmacro.xarray.xcol14.xcell15.q) v(xmacro.xarray.xcol14.xcell15.qb) v(xmacro.xarray.xcol15.xcell0.q) v(xmacro.xarray.xcol15.xcell0.qb) v(xmacro.xarray.xcol15.xcell1.q) v(xmacro.xarray.xcol15.xcell1.qb) v(xmacro.xarray.xcol15.xcell2.q) v(xmacro.xarray.xcol15.xcell2.qb) v(xmacro.xarray.xcol15.xcell3.q) v(xmacro.xarray.xcol15.xcell3.qb) v(xmacro.xarray.xcol15.xcell4.q) v(xmacro.xarray.xcol15.xcell4.qb) v(xmacro.xarray.xcol15.xcell5.q) v(xmacro.xarray.xcol15.xcell5.qb) v(xmacro.xarray.xcol15.xcell6.q) v(xmacro.xarray.xcol15.xcell6.qb) v(xmacro.xarray.xcol15.xcell7.q) v(xmacro.xarray.xcol15.xcell7.qb) v(xmacro.xarray.xcol15.xcell8.q) v(xmacro.xarray.xcol15.xcell8.qb) v(xmacro.xarray.xcol15.xcell9.q) v(xmacro.xarray.xcol15.xcell9.qb) v(xmacro.xarray.xcol15.xcell10.q) v(xmacro.xarray.xcol15.xcell10.qb) v(xmacro.xarray.xcol15.xcell11.q) v(xmacro.xarray.xcol15.xcell11.qb) v(xmacro.xarray.xcol15.xcell12.q) v(xmacro.xarray.xcol15.xcell12.qb) v(xmacro.xarray.xcol15.xcell13.q) v(xmacro.xarray.xcol15.xcell13.qb) v(xmacro.xarray.xcol15.xcell14.q) v(xmacro.xarray.xcol15.xcell14.qb) v(xmacro.xarray.xcol15.xcell15.q) v(xmacro.xarray.xcol15.xcell15.qb)
set wr_singlescale
set wr_vecnames
wrdata macro.dat all
.endc
.end
