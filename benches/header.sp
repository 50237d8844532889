array header power-up, hold under reads and discharge
.include sg13g2_stdcell.spice
.include circuits/mk_bitcell.sp
.include circuits/mk_header.sp

vsup vdd 0 {vdd}
vhdr vdd vdd_hdr 0

* pwr_en up at 20 ns and down at 560 ns
vpen pen_src 0 pwl(0 0 20n 0 20.1n {vdd} 560n {vdd} 560.1n 0)
xbpen pwr_en pen_src vdd 0 sg13g2_buf_1

* bitlines at 0 v through the ramp, then precharged for reads of row 0 at 50 mhz
* one bitline pair stands in for the 16 columns
vbl bl_src 0 pwl(0 0 440n 0 440.1n {vdd})
xbbl bl bl_src vdd 0 sg13g2_buf_1
xbblb blb bl_src vdd 0 sg13g2_buf_1
vwl wl_src 0 pulse(0 {vdd} 460n 0.1n 0.1n 10n 20n 4)
xbwl wl0 wl_src vdd 0 sg13g2_buf_1

* array supply apart, so the header's own current is vhdr less vout
vout vdda_hdr vdda 0
xhdr pwr_en vdda_hdr vdda_ok vdd_hdr 0 mk_header
* next stage and its wire
cok vdda_ok 0 20f

.include benches/header_array.inc

.control
save v(vdd) v(pwr_en) v(vdda) v(vdda_ok) i(vhdr) i(vout)
tran 0.2n 660n 0 0.1n
let vd = v(vdd)[0]
let half = vd/2
let v10 = 0.1*vd
let v90 = 0.9*vd
let v99 = 0.99*vd
meas tran t10 trig v(pwr_en) val=$&half rise=1 targ v(vdda) val=$&v10 rise=1
meas tran t90 trig v(pwr_en) val=$&half rise=1 targ v(vdda) val=$&v90 rise=1
meas tran t99 trig v(pwr_en) val=$&half rise=1 targ v(vdda) val=$&v99 rise=1
meas tran tok trig v(pwr_en) val=$&half rise=1 targ v(vdda_ok) val=$&half rise=1
meas tran tok_abs when v(vdda_ok)=$&half rise=1
meas tran vdda_ok_v find v(vdda) at=$&tok_abs
meas tran ipeak max i(vhdr) from=20n to=560n
meas tran vhold min v(vdda) from=$&tok_abs to=560n
meas tran tdis trig v(pwr_en) val=$&half fall=1 targ v(vdda) val=0.05 fall=1
* static current after the ramp, before the bitlines rise, and after the discharge
* with pwr_en low the array's own discharge flows back through the clamp, so only vhdr counts then
let iown = i(vhdr) - i(vout)
meas tran istatic avg iown from=420n to=440n
meas tran ioff avg i(vhdr) from=620n to=660n
let t_on_ns = t10*1e9
let t_vdda_90_ns = t90*1e9
let t_vdda_99_ns = t99*1e9
let t_ramp_ns = (t90 - t10)*1e9
let t_vdda_ok_ns = tok*1e9
let vdda_at_ok = vdda_ok_v/vd
let vdda_hold_min = vhold/vd
let i_header_peak_ma = ipeak*1e3
let t_discharge_ns = tdis*1e9
let i_header_static_na = istatic*1e9
let i_header_off_na = ioff*1e9
print t_on_ns t_vdda_90_ns t_vdda_99_ns t_ramp_ns t_vdda_ok_ns vdda_at_ok vdda_hold_min i_header_peak_ma t_discharge_ns i_header_static_na i_header_off_na
* the ramp for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata header.dat v(pwr_en) v(vdda) v(vdda_ok)
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
