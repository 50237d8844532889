* modest-key column sense amplifier

.subckt mk_sense bl blb sae q vdd vss

* tail
* 1 um gives about 0.3 ns from sae to q at tt while keeping the sae load small
xntail tail sae vss vss sg13_lv_nmos w=1.00u l=0.13u

* input pair
* 0.48 um2 each gives 8 mV sigma of pair offset, which leaves room for the latch devices under 12 mV
xnin1 x1 bl tail vss sg13_lv_nmos w=1.60u l=0.30u
xnin2 x2 blb tail vss sg13_lv_nmos w=1.60u l=0.30u

* latch
* longer than minimum, so their offset stays a few mV once divided by the input pair gain
xnl1 out_bl out_blb x1 vss sg13_lv_nmos w=0.60u l=0.20u
xnl2 out_blb out_bl x2 vss sg13_lv_nmos w=0.60u l=0.20u
xpl1 out_bl out_blb vdd vdd sg13_lv_pmos w=0.40u l=0.20u
xpl2 out_blb out_bl vdd vdd sg13_lv_pmos w=0.40u l=0.20u

* reset while sae is low
* small, they have the whole low phase
xprst1 out_bl sae vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xprst2 out_blb sae vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xprst3 x1 sae vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xprst4 x2 sae vdd vdd sg13_lv_pmos w=0.30u l=0.13u

* set-reset latch
* out_bl falls when bl is higher and sets hold to 1; both nands load the latch alike
* near minimum, each drives one gate besides the output inverter
xps1 hold out_bl vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xps2 hold hold_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xns1 hold out_bl ns1 vss sg13_lv_nmos w=0.40u l=0.13u
xns2 ns1 hold_n vss vss sg13_lv_nmos w=0.40u l=0.13u
xpr1 hold_n out_blb vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpr2 hold_n hold vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xnr1 hold_n out_blb nr1 vss sg13_lv_nmos w=0.40u l=0.13u
xnr2 nr1 hold vss vss sg13_lv_nmos w=0.40u l=0.13u

* output driver
* 2:1 ratio for even edges into the 10 fF output load
xpq q hold_n vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xnq q hold_n vss vss sg13_lv_nmos w=0.40u l=0.13u
.ends
