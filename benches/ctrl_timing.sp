ctrl_timing: mk_ctrl and mk_decoder through preset, release, clear, read and write

.include sg13g2_stdcell.spice
.include circuits/mk_decoder.sp
.include circuits/mk_ctrl.sp


* one wordline: the access gates of 16 cells
.subckt ctrl_timing_wl wl vss
xg0 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg1 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg2 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg3 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg4 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg5 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg6 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg7 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg8 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg9 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg10 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg11 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg12 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg13 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg14 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg15 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg16 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg17 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg18 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg19 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg20 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg21 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg22 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg23 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg24 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg25 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg26 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg27 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg28 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg29 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg30 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xg31 vss wl vss vss sg13_lv_nmos w=0.15u l=0.13u
* estimated wire
cw wl vss 13f
.ends

* one column: precharge, sense tail, write and skew switch gates
.subckt ctrl_timing_col pre_n sae wen bl_z bl_s blb_z blb_s vdd vss
xp0 vdd pre_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp1 vdd pre_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp2 vdd pre_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xs0 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xw0 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xw1 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xz0 vss bl_z vss vss sg13_lv_nmos w=0.5u l=0.13u
xz1 vss bl_s vss vss sg13_lv_nmos w=0.5u l=0.13u
xz2 vss blb_z vss vss sg13_lv_nmos w=0.5u l=0.13u
xz3 vss blb_s vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends

* supply ramp from zero, so hold starts in its power-up state
vsupply vdd 0 pwl(0 0 2n {vdd})
vground vss 0 0

* clock, rising at 10 ns + k x 20 ns; the access at 10 ns clears the power-up hold
vclk clk_in 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)

* discharge from 12 ns, preset 52 to 112 ns, release, header on at 192 ns, vdda_ok at 257 ns
vpwr pwr_en_in 0 pwl(0 {vdd} 11.95n {vdd} 12.05n 0 191.95n 0 192.05n {vdd})
vok vdda_ok_in 0 pwl(0 {vdd} 15.95n {vdd} 16.05n 0 256.95n 0 257.05n {vdd})
vpre preset_in 0 pwl(0 0 51.95n 0 52.05n {vdd} 111.95n {vdd} 112.05n 0)

* ce and we held high from 62 ns: writes ignored until vdda_ok, the clear at 270 ns,
* a read of row 5 at 290 ns, a write of row 10 at 310 ns, idle at 330 ns
vce ce_in 0 pwl(0 {vdd} 11.95n {vdd} 12.05n 0 61.95n 0 62.05n {vdd} 311.95n {vdd} 312.05n 0)
vwe we_in 0 pwl(0 0 61.95n 0 62.05n {vdd} 271.95n {vdd} 272.05n 0 291.95n 0 292.05n {vdd}
+ 311.95n {vdd} 312.05n 0)
va0 a0_in 0 pwl(0 0 271.95n 0 272.05n {vdd} 291.95n {vdd} 292.05n 0)
va1 a1_in 0 pwl(0 0 291.95n 0 292.05n {vdd})
va2 a2_in 0 pwl(0 0 271.95n 0 272.05n {vdd} 291.95n {vdd} 292.05n 0)
va3 a3_in 0 pwl(0 0 291.95n 0 292.05n {vdd})

* skew mode 01, toward 0
vm0 skew_mode0_in 0 {vdd}
vm1 skew_mode1_in 0 0

* input buffers
xbclk clk clk_in vdd vss sg13g2_buf_1
xbpwr pwr_en pwr_en_in vdd vss sg13g2_buf_1
xbok vdda_ok vdda_ok_in vdd vss sg13g2_buf_1
xbpre preset preset_in vdd vss sg13g2_buf_1
xbce ce ce_in vdd vss sg13g2_buf_1
xbwe we we_in vdd vss sg13g2_buf_1
xba0 a0 a0_in vdd vss sg13g2_buf_1
xba1 a1 a1_in vdd vss sg13g2_buf_1
xba2 a2 a2_in vdd vss sg13g2_buf_1
xba3 a3 a3_in vdd vss sg13g2_buf_1
xbm0 skew_mode0 skew_mode0_in vdd vss sg13g2_buf_1
xbm1 skew_mode1 skew_mode1_in vdd vss sg13g2_buf_1

xctrl clk ce we preset pwr_en vdda_ok skew_mode0 skew_mode1 ck wle wen sae pre_n preset_g hold
+ bl_z bl_s blb_z blb_s vdd vss mk_ctrl

xdec ck a0 a1 a2 a3 wle preset_g hold wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12
+ wl13 wl14 wl15 vdd vss mk_decoder

* wordline loads
xwl0 wl0 vss ctrl_timing_wl
xwl1 wl1 vss ctrl_timing_wl
xwl2 wl2 vss ctrl_timing_wl
xwl3 wl3 vss ctrl_timing_wl
xwl4 wl4 vss ctrl_timing_wl
xwl5 wl5 vss ctrl_timing_wl
xwl6 wl6 vss ctrl_timing_wl
xwl7 wl7 vss ctrl_timing_wl
xwl8 wl8 vss ctrl_timing_wl
xwl9 wl9 vss ctrl_timing_wl
xwl10 wl10 vss ctrl_timing_wl
xwl11 wl11 vss ctrl_timing_wl
xwl12 wl12 vss ctrl_timing_wl
xwl13 wl13 vss ctrl_timing_wl
xwl14 wl14 vss ctrl_timing_wl
xwl15 wl15 vss ctrl_timing_wl

* column loads
xcol0 pre_n sae wen bl_z bl_s blb_z blb_s vdd vss ctrl_timing_col
xcol1 pre_n sae wen bl_z bl_s blb_z blb_s vdd vss ctrl_timing_col
xcol2 pre_n sae wen bl_z bl_s blb_z blb_s vdd vss ctrl_timing_col
xcol3 pre_n sae wen bl_z bl_s blb_z blb_s vdd vss ctrl_timing_col
xcol4 pre_n sae wen bl_z bl_s blb_z blb_s vdd vss ctrl_timing_col
xcol5 pre_n sae wen bl_z bl_s blb_z blb_s vdd vss ctrl_timing_col
xcol6 pre_n sae wen bl_z bl_s blb_z blb_s vdd vss ctrl_timing_col
xcol7 pre_n sae wen bl_z bl_s blb_z blb_s vdd vss ctrl_timing_col
xcol8 pre_n sae wen bl_z bl_s blb_z blb_s vdd vss ctrl_timing_col
xcol9 pre_n sae wen bl_z bl_s blb_z blb_s vdd vss ctrl_timing_col
xcol10 pre_n sae wen bl_z bl_s blb_z blb_s vdd vss ctrl_timing_col
xcol11 pre_n sae wen bl_z bl_s blb_z blb_s vdd vss ctrl_timing_col
xcol12 pre_n sae wen bl_z bl_s blb_z blb_s vdd vss ctrl_timing_col
xcol13 pre_n sae wen bl_z bl_s blb_z blb_s vdd vss ctrl_timing_col
xcol14 pre_n sae wen bl_z bl_s blb_z blb_s vdd vss ctrl_timing_col
xcol15 pre_n sae wen bl_z bl_s blb_z blb_s vdd vss ctrl_timing_col

* estimated wire
cpre pre_n vss 20f
* estimated wire
csae sae vss 20f
* estimated wire
cwen wen vss 20f
* estimated wire
cblz bl_z vss 20f
* estimated wire
cbls bl_s vss 20f
* estimated wire
cblbz blb_z vss 20f
* estimated wire
cblbs blb_s vss 20f

.tran 5p 345n 0 0.1n uic

.control
save v(vdd) v(clk) v(preset) v(ck) v(pre_n) v(wle) v(sae) v(wen) v(hold) v(preset_g)
save v(bl_z) v(bl_s) v(blb_z) v(blb_s)
save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
save v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
run

let last = length(time) - 1
let half = v(vdd)[last]*0.5
let lo = v(vdd)[last]*0.1
let hi = v(vdd)[last]*0.9

* read of row 5, clock rising at 290 ns
meas tran t_ck trig v(clk) val=$&half td=285n rise=1 targ v(ck) val=$&half td=285n rise=1
meas tran t_pre_off trig v(clk) val=$&half td=285n rise=1 targ v(pre_n) val=$&half td=285n rise=1
meas tran t_wle trig v(clk) val=$&half td=285n rise=1 targ v(wle) val=$&half td=285n rise=1
meas tran t_wl_rise trig v(clk) val=$&half td=285n rise=1 targ v(wl5) val=$&half td=285n rise=1
meas tran t_wl_slew trig v(wl5) val=$&lo td=285n rise=1 targ v(wl5) val=$&hi td=285n rise=1
meas tran t_sae trig v(clk) val=$&half td=285n rise=1 targ v(sae) val=$&half td=285n rise=1
meas tran t_wle_off trig v(clk) val=$&half td=285n rise=1 targ v(wle) val=$&half td=285n fall=1
meas tran t_wl_off trig v(clk) val=$&half td=285n rise=1 targ v(wl5) val=$&half td=285n fall=1
meas tran t_wl_fall trig v(wl5) val=$&hi td=285n fall=1 targ v(wl5) val=$&lo td=285n fall=1
meas tran t_ck_fall trig v(clk) val=$&half td=295n fall=1 targ v(ck) val=$&half td=295n fall=1
meas tran t_sae_off trig v(clk) val=$&half td=295n fall=1 targ v(sae) val=$&half td=295n fall=1
meas tran t_pre_on trig v(clk) val=$&half td=295n fall=1 targ v(pre_n) val=$&half td=295n fall=1

* write of row 10, clock rising at 310 ns
meas tran t_wle_write trig v(clk) val=$&half td=305n rise=1 targ v(wle) val=$&half td=305n rise=1
meas tran t_wen trig v(clk) val=$&half td=305n rise=1 targ v(wen) val=$&half td=305n rise=1
meas tran t_wle_write_off trig v(clk) val=$&half td=315n fall=1 targ v(wle) val=$&half td=315n fall=1
meas tran t_wl_write_off trig v(clk) val=$&half td=315n fall=1 targ v(wl10) val=$&half td=315n fall=1
meas tran t_wen_off trig v(clk) val=$&half td=315n fall=1 targ v(wen) val=$&half td=315n fall=1

* clearing access, clock rising at 270 ns
meas tran t_hold_clear trig v(clk) val=$&half td=265n rise=1 targ v(hold) val=$&half td=265n fall=1
meas tran t_skew_off trig v(clk) val=$&half td=265n rise=1 targ v(bl_z) val=$&half td=265n fall=1
meas tran t_pre_clear trig v(clk) val=$&half td=265n rise=1 targ v(pre_n) val=$&half td=265n fall=1

* preset from 52 ns, times from the preset input
meas tran t_preset_hold trig v(preset) val=$&half rise=1 targ v(hold) val=$&half td=45n rise=1
meas tran t_preset_pre_off trig v(preset) val=$&half rise=1 targ v(pre_n) val=$&half td=45n rise=1
meas tran t_preset_skew_on trig v(preset) val=$&half rise=1 targ v(bl_z) val=$&half td=45n rise=1
meas tran t_preset_g trig v(preset) val=$&half rise=1 targ v(preset_g) val=$&half td=45n rise=1
meas tran t_preset_wl trig v(preset) val=$&half rise=1 targ v(wl0) val=$&half td=45n rise=1

* release from 112 ns
meas tran t_release_fall trig v(wl0) val=$&hi td=112n fall=1 targ v(wl0) val=$&lo td=112n fall=1
meas tran t_release_low trig v(preset) val=$&half fall=1 targ v(wl0) val=$&lo td=112n fall=1
meas tran t_release_fall15 trig v(wl15) val=$&hi td=112n fall=1 targ v(wl15) val=$&lo td=112n fall=1

* break-before-make, a switch is on from 10% of its swing and precharge from 90%
meas tran g_set_z trig v(pre_n) val=$&hi td=45n rise=1 targ v(bl_z) val=$&lo td=45n rise=1
meas tran g_set_s trig v(pre_n) val=$&hi td=45n rise=1 targ v(blb_s) val=$&lo td=45n rise=1
meas tran g_clear_z trig v(bl_z) val=$&lo td=265n fall=1 targ v(pre_n) val=$&hi td=265n fall=1
meas tran g_clear_s trig v(blb_s) val=$&lo td=265n fall=1 targ v(pre_n) val=$&hi td=265n fall=1
* precharge after a write, once the wordline has closed and wen has let go
meas tran g_write_wl trig v(wl10) val=$&lo td=315n fall=1 targ v(pre_n) val=$&hi td=315n fall=1
meas tran g_write_wen trig v(wen) val=$&lo td=315n fall=1 targ v(pre_n) val=$&hi td=315n fall=1
compose write_gaps values $&g_write_wl $&g_write_wen
let pre_write_gap_ns = vecmin(write_gaps)*1e9
meas tran t_pre_write_on trig v(clk) val=$&half td=315n fall=1 targ v(pre_n) val=$&half td=315n fall=1
let t_pre_write_on_ns = t_pre_write_on*1e9
compose gaps values $&g_set_z $&g_set_s $&g_clear_z $&g_clear_s
let bbm_gap_ns = vecmin(gaps)*1e9
compose set_gaps values $&g_set_z $&g_set_s
compose clear_gaps values $&g_clear_z $&g_clear_s
let bbm_set_ns = vecmin(set_gaps)*1e9
let bbm_clear_ns = vecmin(clear_gaps)*1e9

* wordlines: preset opens all, none during ignored or clearing accesses, one on read and write
compose read_row values 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0
compose write_row values 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0
let wl_errors = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran m_preset min v(wl$n) from=100n to=110n
  meas tran m_quiet max v(wl$n) from=255n to=289n
  meas tran m_read max v(wl$n) from=290n to=300n
  meas tran m_write max v(wl$n) from=310n to=320n
  meas tran m_idle max v(wl$n) from=325n to=345n
  let wl_errors = wl_errors + (m_preset lt half) + (m_quiet gt half) + (m_idle gt half)
  let wl_errors = wl_errors + abs((m_read gt half) - read_row[$n]) + abs((m_write gt half) - write_row[$n])
end

* control lines against the sequence
meas tran e1 max v(sae) from=5n to=289n
meas tran e2 max v(sae) from=290n to=300n
meas tran e3 max v(sae) from=301n to=345n
meas tran e4 max v(wen) from=5n to=309n
meas tran e5 max v(wen) from=310n to=320n
meas tran e6 max v(wen) from=321n to=345n
meas tran e7 min v(pre_n) from=60n to=268n
meas tran e8 max v(pre_n) from=281n to=289n
meas tran e9 max v(pre_n) from=331n to=339n
meas tran e10 min v(hold) from=60n to=268n
meas tran e11 max v(hold) from=282n to=345n
meas tran e12 min v(bl_z) from=60n to=268n
meas tran e13 min v(blb_s) from=60n to=268n
meas tran e14 max v(bl_s) from=5n to=345n
meas tran e15 max v(blb_z) from=5n to=345n
meas tran e16 max v(hold) from=21n to=50n
meas tran hold_up find v(hold) at=9n
let hold_powerup = hold_up/v(vdd)[last]
let ctrl_errors = (e1 gt half) + (e2 lt half) + (e3 gt half) + (e4 gt half) + (e5 lt half)
let ctrl_errors = ctrl_errors + (e6 gt half) + (e7 lt half) + (e8 gt half) + (e9 gt half)
let ctrl_errors = ctrl_errors + (e10 lt half) + (e11 gt half) + (e12 lt half) + (e13 lt half)
let ctrl_errors = ctrl_errors + (e14 gt half) + (e15 gt half) + (e16 gt half)

let t_ck_ns = t_ck*1e9
let t_pre_off_ns = t_pre_off*1e9
let t_wle_ns = t_wle*1e9
let t_wl_rise_ns = t_wl_rise*1e9
let t_wl_slew_ns = t_wl_slew*1e9
let t_sae_ns = t_sae*1e9
let t_wle_off_ns = t_wle_off*1e9
let t_wl_off_ns = t_wl_off*1e9
let t_wl_fall_ns = t_wl_fall*1e9
let t_ck_fall_ns = t_ck_fall*1e9
let t_sae_off_ns = t_sae_off*1e9
let t_pre_on_ns = t_pre_on*1e9
let t_wle_write_ns = t_wle_write*1e9
let t_wen_ns = t_wen*1e9
let t_wle_write_off_ns = t_wle_write_off*1e9
let t_wl_write_off_ns = t_wl_write_off*1e9
let t_wen_off_ns = t_wen_off*1e9
let t_hold_clear_ns = t_hold_clear*1e9
let t_skew_off_ns = t_skew_off*1e9
let t_pre_clear_ns = t_pre_clear*1e9
let t_preset_hold_ns = t_preset_hold*1e9
let t_preset_pre_off_ns = t_preset_pre_off*1e9
let t_preset_skew_on_ns = t_preset_skew_on*1e9
let t_preset_g_ns = t_preset_g*1e9
let t_preset_wl_ns = t_preset_wl*1e9
compose release_falls values $&t_release_fall $&t_release_fall15
let t_release_fall_ns = vecmin(release_falls)*1e9
let t_release_low_ns = t_release_low*1e9

echo "t_ck_ns = $&t_ck_ns"
echo "t_pre_off_ns = $&t_pre_off_ns"
echo "t_wle_ns = $&t_wle_ns"
echo "t_wl_rise_ns = $&t_wl_rise_ns"
echo "t_wl_slew_ns = $&t_wl_slew_ns"
echo "t_sae_ns = $&t_sae_ns"
echo "t_wle_off_ns = $&t_wle_off_ns"
echo "t_wl_off_ns = $&t_wl_off_ns"
echo "t_wl_fall_ns = $&t_wl_fall_ns"
echo "t_ck_fall_ns = $&t_ck_fall_ns"
echo "t_sae_off_ns = $&t_sae_off_ns"
echo "t_pre_on_ns = $&t_pre_on_ns"
echo "t_wle_write_ns = $&t_wle_write_ns"
echo "t_wen_ns = $&t_wen_ns"
echo "t_wle_write_off_ns = $&t_wle_write_off_ns"
echo "t_wl_write_off_ns = $&t_wl_write_off_ns"
echo "t_wen_off_ns = $&t_wen_off_ns"
echo "t_hold_clear_ns = $&t_hold_clear_ns"
echo "t_skew_off_ns = $&t_skew_off_ns"
echo "t_pre_clear_ns = $&t_pre_clear_ns"
echo "t_preset_hold_ns = $&t_preset_hold_ns"
echo "t_preset_pre_off_ns = $&t_preset_pre_off_ns"
echo "t_preset_skew_on_ns = $&t_preset_skew_on_ns"
echo "t_preset_g_ns = $&t_preset_g_ns"
echo "t_preset_wl_ns = $&t_preset_wl_ns"
echo "t_release_fall_ns = $&t_release_fall_ns"
echo "t_release_low_ns = $&t_release_low_ns"
echo "bbm_set_ns = $&bbm_set_ns"
echo "bbm_clear_ns = $&bbm_clear_ns"
echo "bbm_gap_ns = $&bbm_gap_ns"
echo "t_pre_write_on_ns = $&t_pre_write_on_ns"
echo "pre_write_gap_ns = $&pre_write_gap_ns"
echo "wl_errors = $&wl_errors"
echo "ctrl_errors = $&ctrl_errors"
echo "hold_powerup = $&hold_powerup"
shell python3 $ROOT/benches/cpu_seconds.py
.endc

.end
