modest-key column: bitline split of each of the 16 cells, read in turn

.include sg13g2_stdcell.spice

vvdd vdd 0 {vdd}
vvss vss 0 0
* array supply straight from vdd, as behind a header that is fully on
rvdda vdd vdda 1

* column, bitlines loaded by their own wiring alone
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen d off off off off sae vsk vz q vdd vdda vss mk_column
cq q vss 10f

* skew reference, about 6 kohm an output shared by 16 columns
vvsk vsk_src 0 {vdd/16}
rvsk vsk_src vsk 100k
rvz vz vss 100k

* even rows hold 0 and odd rows 1, so both bitlines are discharged in turn
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd}
.ic v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd}
.ic v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd}
.ic v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd}
.ic v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd}
.ic v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd}
.ic v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd}
.ic v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd}
.ic v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0
.ic v(xcol.bl)={vdd} v(xcol.blb)={vdd} v(xcol.xsense.hold)=0 v(xcol.xsense.hold_n)={vdd}

* one read every 5 ns from 2 ns: precharge off, wordline up 0.3 ns later for 2.5 ns,
* sae 1.5 ns after the wordline, precharge back on 3 ns after it went off
vpre pre_src 0 pwl(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 7n 0 7.1n {vdd} 10n {vdd} 10.1n 0
+ 12n 0 12.1n {vdd} 15n {vdd} 15.1n 0 17n 0 17.1n {vdd} 20n {vdd} 20.1n 0
+ 22n 0 22.1n {vdd} 25n {vdd} 25.1n 0 27n 0 27.1n {vdd} 30n {vdd} 30.1n 0
+ 32n 0 32.1n {vdd} 35n {vdd} 35.1n 0 37n 0 37.1n {vdd} 40n {vdd} 40.1n 0
+ 42n 0 42.1n {vdd} 45n {vdd} 45.1n 0 47n 0 47.1n {vdd} 50n {vdd} 50.1n 0
+ 52n 0 52.1n {vdd} 55n {vdd} 55.1n 0 57n 0 57.1n {vdd} 60n {vdd} 60.1n 0
+ 62n 0 62.1n {vdd} 65n {vdd} 65.1n 0 67n 0 67.1n {vdd} 70n {vdd} 70.1n 0
+ 72n 0 72.1n {vdd} 75n {vdd} 75.1n 0 77n 0 77.1n {vdd} 80n {vdd} 80.1n 0)
vsae sae_src 0 pwl(0 0 3.8n 0 3.9n {vdd} 4.8n {vdd} 4.9n 0 8.8n 0 8.9n {vdd} 9.8n {vdd} 9.9n 0
+ 13.8n 0 13.9n {vdd} 14.8n {vdd} 14.9n 0 18.8n 0 18.9n {vdd} 19.8n {vdd} 19.9n 0
+ 23.8n 0 23.9n {vdd} 24.8n {vdd} 24.9n 0 28.8n 0 28.9n {vdd} 29.8n {vdd} 29.9n 0
+ 33.8n 0 33.9n {vdd} 34.8n {vdd} 34.9n 0 38.8n 0 38.9n {vdd} 39.8n {vdd} 39.9n 0
+ 43.8n 0 43.9n {vdd} 44.8n {vdd} 44.9n 0 48.8n 0 48.9n {vdd} 49.8n {vdd} 49.9n 0
+ 53.8n 0 53.9n {vdd} 54.8n {vdd} 54.9n 0 58.8n 0 58.9n {vdd} 59.8n {vdd} 59.9n 0
+ 63.8n 0 63.9n {vdd} 64.8n {vdd} 64.9n 0 68.8n 0 68.9n {vdd} 69.8n {vdd} 69.9n 0
+ 73.8n 0 73.9n {vdd} 74.8n {vdd} 74.9n 0 78.8n 0 78.9n {vdd} 79.8n {vdd} 79.9n 0)
vwl0 wl0_src 0 pwl(0 0 2.3n 0 2.4n {vdd} 4.8n {vdd} 4.9n 0)
vwl1 wl1_src 0 pwl(0 0 7.3n 0 7.4n {vdd} 9.8n {vdd} 9.9n 0)
vwl2 wl2_src 0 pwl(0 0 12.3n 0 12.4n {vdd} 14.8n {vdd} 14.9n 0)
vwl3 wl3_src 0 pwl(0 0 17.3n 0 17.4n {vdd} 19.8n {vdd} 19.9n 0)
vwl4 wl4_src 0 pwl(0 0 22.3n 0 22.4n {vdd} 24.8n {vdd} 24.9n 0)
vwl5 wl5_src 0 pwl(0 0 27.3n 0 27.4n {vdd} 29.8n {vdd} 29.9n 0)
vwl6 wl6_src 0 pwl(0 0 32.3n 0 32.4n {vdd} 34.8n {vdd} 34.9n 0)
vwl7 wl7_src 0 pwl(0 0 37.3n 0 37.4n {vdd} 39.8n {vdd} 39.9n 0)
vwl8 wl8_src 0 pwl(0 0 42.3n 0 42.4n {vdd} 44.8n {vdd} 44.9n 0)
vwl9 wl9_src 0 pwl(0 0 47.3n 0 47.4n {vdd} 49.8n {vdd} 49.9n 0)
vwl10 wl10_src 0 pwl(0 0 52.3n 0 52.4n {vdd} 54.8n {vdd} 54.9n 0)
vwl11 wl11_src 0 pwl(0 0 57.3n 0 57.4n {vdd} 59.8n {vdd} 59.9n 0)
vwl12 wl12_src 0 pwl(0 0 62.3n 0 62.4n {vdd} 64.8n {vdd} 64.9n 0)
vwl13 wl13_src 0 pwl(0 0 67.3n 0 67.4n {vdd} 69.8n {vdd} 69.9n 0)
vwl14 wl14_src 0 pwl(0 0 72.3n 0 72.4n {vdd} 74.8n {vdd} 74.9n 0)
vwl15 wl15_src 0 pwl(0 0 77.3n 0 77.4n {vdd} 79.8n {vdd} 79.9n 0)

* drivers
xbpre pre_n pre_src vdd vss sg13g2_buf_1
xbsae sae sae_src vdd vss sg13g2_buf_1
xbwen wen vss vdd vss sg13g2_buf_1
xbd d vss vdd vss sg13g2_buf_1
xboff off vss vdd vss sg13g2_buf_1
xbwl0 wl0 wl0_src vdd vss sg13g2_buf_4
xbwl1 wl1 wl1_src vdd vss sg13g2_buf_4
xbwl2 wl2 wl2_src vdd vss sg13g2_buf_4
xbwl3 wl3 wl3_src vdd vss sg13g2_buf_4
xbwl4 wl4 wl4_src vdd vss sg13g2_buf_4
xbwl5 wl5 wl5_src vdd vss sg13g2_buf_4
xbwl6 wl6 wl6_src vdd vss sg13g2_buf_4
xbwl7 wl7 wl7_src vdd vss sg13g2_buf_4
xbwl8 wl8 wl8_src vdd vss sg13g2_buf_4
xbwl9 wl9 wl9_src vdd vss sg13g2_buf_4
xbwl10 wl10 wl10_src vdd vss sg13g2_buf_4
xbwl11 wl11 wl11_src vdd vss sg13g2_buf_4
xbwl12 wl12 wl12_src vdd vss sg13g2_buf_4
xbwl13 wl13 wl13_src vdd vss sg13g2_buf_4
xbwl14 wl14 wl14_src vdd vss sg13g2_buf_4
xbwl15 wl15 wl15_src vdd vss sg13g2_buf_4

.control
save v(vdd) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(xcol.bl) v(xcol.blb)
tran 5p 82n 0 0.1n

let half = v(vdd)[0]/2
let split = v(xcol.bl) - v(xcol.blb)
let splitn = v(xcol.blb) - v(xcol.bl)
let delays = vector(16)

* a row that holds 0 pulls bl down, one that holds 1 pulls blb down
meas tran tw0 when v(wl0)=$&half rise=1
meas tran ts0 when splitn=0.1 rise=1 from=2n
let delays[0] = ts0 - tw0
meas tran tw1 when v(wl1)=$&half rise=1
meas tran ts1 when split=0.1 rise=1 from=7n
let delays[1] = ts1 - tw1
meas tran tw2 when v(wl2)=$&half rise=1
meas tran ts2 when splitn=0.1 rise=1 from=12n
let delays[2] = ts2 - tw2
meas tran tw3 when v(wl3)=$&half rise=1
meas tran ts3 when split=0.1 rise=1 from=17n
let delays[3] = ts3 - tw3
meas tran tw4 when v(wl4)=$&half rise=1
meas tran ts4 when splitn=0.1 rise=1 from=22n
let delays[4] = ts4 - tw4
meas tran tw5 when v(wl5)=$&half rise=1
meas tran ts5 when split=0.1 rise=1 from=27n
let delays[5] = ts5 - tw5
meas tran tw6 when v(wl6)=$&half rise=1
meas tran ts6 when splitn=0.1 rise=1 from=32n
let delays[6] = ts6 - tw6
meas tran tw7 when v(wl7)=$&half rise=1
meas tran ts7 when split=0.1 rise=1 from=37n
let delays[7] = ts7 - tw7
meas tran tw8 when v(wl8)=$&half rise=1
meas tran ts8 when splitn=0.1 rise=1 from=42n
let delays[8] = ts8 - tw8
meas tran tw9 when v(wl9)=$&half rise=1
meas tran ts9 when split=0.1 rise=1 from=47n
let delays[9] = ts9 - tw9
meas tran tw10 when v(wl10)=$&half rise=1
meas tran ts10 when splitn=0.1 rise=1 from=52n
let delays[10] = ts10 - tw10
meas tran tw11 when v(wl11)=$&half rise=1
meas tran ts11 when split=0.1 rise=1 from=57n
let delays[11] = ts11 - tw11
meas tran tw12 when v(wl12)=$&half rise=1
meas tran ts12 when splitn=0.1 rise=1 from=62n
let delays[12] = ts12 - tw12
meas tran tw13 when v(wl13)=$&half rise=1
meas tran ts13 when split=0.1 rise=1 from=67n
let delays[13] = ts13 - tw13
meas tran tw14 when v(wl14)=$&half rise=1
meas tran ts14 when splitn=0.1 rise=1 from=72n
let delays[14] = ts14 - tw14
meas tran tw15 when v(wl15)=$&half rise=1
meas tran ts15 when split=0.1 rise=1 from=77n
let delays[15] = ts15 - tw15

let t_split_ns = 1e9*vecmax(delays)
let t_split_best_ns = 1e9*vecmin(delays)
print t_split_ns t_split_best_ns
shell python3 $ROOT/benches/cpu_seconds.py
.endc

.end
