modest-key column read path: write and read row 0, bitline settle on the skew switches

.include circuits/mk_bitcell.sp
.include circuits/mk_precharge.sp
.include circuits/mk_sense.sp
.include sg13g2_stdcell.spice

.param sae_delay=0.2n

vvdd vdd 0 {vdd}
vvss vss 0 0
rvdda vdd vdda 1

* read column
xpre bl blb pre_n wen d off off off off vsk vz vdd vss mk_precharge
xsense bl blb sae q vdd vss mk_sense
cq q vss 10f

xcell0 bl blb wl0 vdda vss mk_bitcell
xcell1 bl blb vss vdda vss mk_bitcell
xcell2 bl blb vss vdda vss mk_bitcell
xcell3 bl blb vss vdda vss mk_bitcell
xcell4 bl blb vss vdda vss mk_bitcell
xcell5 bl blb vss vdda vss mk_bitcell
xcell6 bl blb vss vdda vss mk_bitcell
xcell7 bl blb vss vdda vss mk_bitcell
xcell8 bl blb vss vdda vss mk_bitcell
xcell9 bl blb vss vdda vss mk_bitcell
xcell10 bl blb vss vdda vss mk_bitcell
xcell11 bl blb vss vdda vss mk_bitcell
xcell12 bl blb vss vdda vss mk_bitcell
xcell13 bl blb vss vdda vss mk_bitcell
xcell14 bl blb vss vdda vss mk_bitcell
xcell15 bl blb vss vdda vss mk_bitcell

* row 0 starts at 0 and the other rows hold the opposite of the first read
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)=0 v(xcell1.qb)={vdd} v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)=0 v(xcell3.qb)={vdd} v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)=0 v(xcell5.qb)={vdd} v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)=0 v(xcell7.qb)={vdd} v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)=0 v(xcell9.qb)={vdd} v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)=0 v(xcell11.qb)={vdd} v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)=0 v(xcell13.qb)={vdd} v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell15.q)=0 v(xcell15.qb)={vdd}
.ic v(bl)={vdd} v(blb)={vdd} v(xsense.hold)=0 v(xsense.hold_n)={vdd}

* controls: write 1, read, write 0, read on 20 ns cycles
vpre pre_src 0 pwl(0 0 20n 0 20.1n {vdd} 30.3n {vdd} 30.4n 0 40n 0 40.1n {vdd} 50.3n {vdd} 50.4n 0
+ 60n 0 60.1n {vdd} 70.3n {vdd} 70.4n 0 80n 0 80.1n {vdd} 90.3n {vdd} 90.4n 0)
vwl wl_src 0 pwl(0 0 20.3n 0 20.4n {vdd} 30n {vdd} 30.1n 0 40.3n 0 40.4n {vdd} 50n {vdd} 50.1n 0
+ 60.3n 0 60.4n {vdd} 70n {vdd} 70.1n 0 80.3n 0 80.4n {vdd} 90n {vdd} 90.1n 0)
vwen wen_src 0 pwl(0 0 20.3n 0 20.4n {vdd} 30n {vdd} 30.1n 0 60.3n 0 60.4n {vdd} 70n {vdd} 70.1n 0)
vd d_src 0 pwl(0 0 15n 0 15.1n {vdd} 55n {vdd} 55.1n 0)
vsae sae_src 0 pwl(0 0 {40.3e-9+sae_delay} 0 {40.4e-9+sae_delay} {vdd} 50n {vdd} 50.1n 0
+ {80.3e-9+sae_delay} 0 {80.4e-9+sae_delay} {vdd} 90n {vdd} 90.1n 0)

xbpre pre_n pre_src vdd vss sg13g2_buf_1
xbwen wen wen_src vdd vss sg13g2_buf_1
xbd d d_src vdd vss sg13g2_buf_1
xbsae sae sae_src vdd vss sg13g2_buf_1
xbwl wl0 wl_src vdd vss sg13g2_buf_4
xboff off vss vdd vss sg13g2_buf_1

* estimated wire
cwl0 wl0 vss 13f
cpre pre_n vss 20f
cwen wen vss 20f
csae sae vss 20f

* skew column in preset: array supply discharged, wordlines open, bitlines from vdd to vz and vsk
* about 6 kohm a reference output, shared by 16 columns, so one column sees 100 kohm
vvsk vsk_src 0 {vdd/16}
rvsk vsk_src vsk 100k
rvz vz vss 100k

xpre2 bl2 blb2 pre2_n off off bl2_z off off blb2_s vsk vz vdd vss mk_precharge
xsense2 bl2 blb2 off q2 vdd vss mk_sense
cq2 q2 vss 10f
rvdda2 vdda2 vss 100

xpcell0 bl2 blb2 wlp vdda2 vss mk_bitcell
xpcell1 bl2 blb2 wlp vdda2 vss mk_bitcell
xpcell2 bl2 blb2 wlp vdda2 vss mk_bitcell
xpcell3 bl2 blb2 wlp vdda2 vss mk_bitcell
xpcell4 bl2 blb2 wlp vdda2 vss mk_bitcell
xpcell5 bl2 blb2 wlp vdda2 vss mk_bitcell
xpcell6 bl2 blb2 wlp vdda2 vss mk_bitcell
xpcell7 bl2 blb2 wlp vdda2 vss mk_bitcell
xpcell8 bl2 blb2 wlp vdda2 vss mk_bitcell
xpcell9 bl2 blb2 wlp vdda2 vss mk_bitcell
xpcell10 bl2 blb2 wlp vdda2 vss mk_bitcell
xpcell11 bl2 blb2 wlp vdda2 vss mk_bitcell
xpcell12 bl2 blb2 wlp vdda2 vss mk_bitcell
xpcell13 bl2 blb2 wlp vdda2 vss mk_bitcell
xpcell14 bl2 blb2 wlp vdda2 vss mk_bitcell
xpcell15 bl2 blb2 wlp vdda2 vss mk_bitcell

.ic v(bl2)={vdd} v(blb2)={vdd}

* high nodes stalled after the discharge
.ic v(xpcell0.q)=0.3 v(xpcell0.qb)=0.3 v(xpcell1.q)=0.3 v(xpcell1.qb)=0.3
.ic v(xpcell2.q)=0.3 v(xpcell2.qb)=0.3 v(xpcell3.q)=0.3 v(xpcell3.qb)=0.3
.ic v(xpcell4.q)=0.3 v(xpcell4.qb)=0.3 v(xpcell5.q)=0.3 v(xpcell5.qb)=0.3
.ic v(xpcell6.q)=0.3 v(xpcell6.qb)=0.3 v(xpcell7.q)=0.3 v(xpcell7.qb)=0.3
.ic v(xpcell8.q)=0.3 v(xpcell8.qb)=0.3 v(xpcell9.q)=0.3 v(xpcell9.qb)=0.3
.ic v(xpcell10.q)=0.3 v(xpcell10.qb)=0.3 v(xpcell11.q)=0.3 v(xpcell11.qb)=0.3
.ic v(xpcell12.q)=0.3 v(xpcell12.qb)=0.3 v(xpcell13.q)=0.3 v(xpcell13.qb)=0.3
.ic v(xpcell14.q)=0.3 v(xpcell14.qb)=0.3 v(xpcell15.q)=0.3 v(xpcell15.qb)=0.3

vpre2 pre2_src 0 pwl(0 0 1n 0 1.1n {vdd})
vsw sw_src 0 pwl(0 0 1.5n 0 1.6n {vdd})
vwlp wlp_src 0 pwl(0 0 2.5n 0 2.6n {vdd})
xbpre2 pre2_n pre2_src vdd vss sg13g2_buf_1
xbblz bl2_z sw_src vdd vss sg13g2_buf_1
xbblbs blb2_s sw_src vdd vss sg13g2_buf_1
xbwlp wlp wlp_src vdd vss sg13g2_buf_1


.control
save v(vdd) v(bl) v(blb) v(wl0) v(sae) v(q) v(xcell0.q) v(bl2) v(blb2) v(blb2_s) v(vsk) v(vz)
tran 5p 100n 0 0.1n

let half = v(vdd)[0]/2
let split = v(bl) - v(blb)
let splitn = v(blb) - v(bl)

* writes
meas tran tw1 when v(wl0)=$&half rise=1
meas tran tc1 when v(xcell0.q)=$&half rise=1
meas tran tw3 when v(wl0)=$&half rise=3
meas tran tc3 when v(xcell0.q)=$&half fall=1
let t_write_ns = 1e9*((tc1-tw1) + (tc3-tw3) + abs((tc1-tw1) - (tc3-tw3)))/2

* reads
meas tran tw2 when v(wl0)=$&half rise=2
meas tran ts2 when split=0.1 rise=1 from=40n
meas tran tw4 when v(wl0)=$&half rise=4
meas tran ts4 when splitn=0.1 rise=1 from=80n
let t_split_ns = 1e9*((ts2-tw2) + (ts4-tw4) + abs((ts2-tw2) - (ts4-tw4)))/2

meas tran te2 when v(sae)=$&half rise=1
meas tran tq2 when v(q)=$&half rise=1 from=40n
meas tran te4 when v(sae)=$&half rise=2
meas tran tq4 when v(q)=$&half fall=1 from=80n
let t_sae_q_ns = 1e9*((tq2-te2) + (tq4-te4) + abs((tq2-te2) - (tq4-te4)))/2

meas tran dv2 find split at=te2
meas tran dv4 find splitn at=te4
let split_at_sae_mv = 1e3*(dv2 + dv4 - abs(dv2 - dv4))/2

meas tran q2v find v(q) at=59n
meas tran q4v find v(q) at=99n
let read_ok = (q2v gt half) and (q4v lt half)

* skew switches 40 ns after they close, against the reference nodes they connect to
meas tran tsw when v(blb2_s)=$&half rise=1
let tset = tsw + 40n
let err_z = abs(v(bl2) - v(vz))
let err_s = abs(v(blb2) - v(vsk))
meas tran ez find err_z at=$&tset
meas tran es find err_s at=$&tset
let bl_settle_mv = 1e3*(ez + es + abs(ez - es))/2
meas tran vskv find v(vsk) at=$&tset
let vsk_drop_mv = 1e3*(v(vdd)[0]/16 - vskv)

print t_write_ns t_split_ns split_at_sae_mv t_sae_q_ns read_ok bl_settle_mv vsk_drop_mv
shell python3 $ROOT/benches/cpu_seconds.py
.endc

.end
