skew reference: vsk at codes 0, 1, 2, 4, 8 and 15
.include sg13g2_stdcell.spice
.include circuits/mk_skew_ref.sp

vsup vdd 0 {vdd}
vref vdd vdd_ref 0

* inputs through kit buffers, one code each 40 ns after the first 50 ns
ven en_src 0 pwl(0 0 5n 0 5.1n {vdd})
vs0 s0_src 0 pwl(0 0 50n 0 50.1n {vdd} 90n {vdd} 90.1n 0 210n 0 210.1n {vdd})
vs1 s1_src 0 pwl(0 0 90n 0 90.1n {vdd} 130n {vdd} 130.1n 0 210n 0 210.1n {vdd})
vs2 s2_src 0 pwl(0 0 130n 0 130.1n {vdd} 170n {vdd} 170.1n 0 210n 0 210.1n {vdd})
vs3 s3_src 0 pwl(0 0 170n 0 170.1n {vdd})
xben ref_en en_src vdd 0 sg13g2_buf_1
xbs0 skew0 s0_src vdd 0 sg13g2_buf_1
xbs1 skew1 s1_src vdd 0 sg13g2_buf_1
xbs2 skew2 s2_src vdd 0 sg13g2_buf_1
xbs3 skew3 s3_src vdd 0 sg13g2_buf_1

xdut ref_en skew0 skew1 skew2 skew3 vsk vz vdd_ref 0 mk_skew_ref

* 16 columns of bitlines behind their skew switches
cvsk vsk 0 0.5p
cvz vz 0 0.5p


.control
save v(vdd) v(vsk) i(vref)
tran 0.1n 250n 0 0.1n
let vd = v(vdd)[0]
let lsb = vd/256
meas tran vsk0 find v(vsk) at=49.9n
meas tran vsk1 find v(vsk) at=89.9n
meas tran vsk2 find v(vsk) at=129.9n
meas tran vsk4 find v(vsk) at=169.9n
meas tran vsk8 find v(vsk) at=209.9n
meas tran vsk15 find v(vsk) at=249.9n
meas tran istring find i(vref) at=249.9n
let vsk_c0_mv = vsk0*1e3
let vsk_c1_mv = vsk1*1e3
let vsk_c2_mv = vsk2*1e3
let vsk_c4_mv = vsk4*1e3
let vsk_c8_mv = vsk8*1e3
let vsk_c15_mv = vsk15*1e3
let e0 = abs(vsk0/lsb - 1)
let e1 = abs(vsk1/lsb - 2)
let e2 = abs(vsk2/lsb - 3)
let e4 = abs(vsk4/lsb - 5)
let e8 = abs(vsk8/lsb - 9)
let e15 = abs(vsk15/lsb - 16)
let err = e0
foreach e e1 e2 e4 e8 e15
  if $e > err
    let err = $e
  end
end
let vsk_err_lsb_max = err
let i_string_ua = istring*1e6
print vsk_c0_mv vsk_c1_mv vsk_c2_mv vsk_c4_mv vsk_c8_mv vsk_c15_mv vsk_err_lsb_max i_string_ua
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
