* modest-key column sense amplifier
* currents at |vgs| = |vds| = vdd from the id tables of make tables

.subckt mk_sense bl blb sae q vdd vss

* tail
* 400.5 uA (id_tt, 230.9 at ss) sets the evaluation current with a single 1 um gate on sae
xntail tail sae vss vss sg13_lv_nmos w=1.00u l=0.13u

* input pair
* 0.48 um2 each gives 8 mV sigma of pair offset (3.9 mV um), which leaves room for the latch devices under 12 mV
* at half the tail current each runs at 125 uA/um, gm/ID 3.4 /V (gmid_tt_nmos, L = 0.3)
xnin1 x1 bl tail vss sg13_lv_nmos w=1.60u l=0.30u
xnin2 x2 blb tail vss sg13_lv_nmos w=1.60u l=0.30u

* latch
* longer than minimum, so their offset stays a few mV once divided by the input pair gain
* 217.2 uA for each NMOS against 53.7 uA for each PMOS (id_tt), so the NMOS pair regenerates
xnl1 out_bl out_blb x1 vss sg13_lv_nmos w=0.60u l=0.20u
xnl2 out_blb out_bl x2 vss sg13_lv_nmos w=0.60u l=0.20u
xpl1 out_bl out_blb vdd vdd sg13_lv_pmos w=0.40u l=0.20u
xpl2 out_blb out_bl vdd vdd sg13_lv_pmos w=0.40u l=0.20u

* reset while sae is low
* no delay table applies, because the whole low phase of sae is theirs; 64.4 uA each (id_tt, 36.3 at ss)
xprst1 out_bl sae vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xprst2 out_blb sae vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xprst3 x1 sae vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xprst4 x2 sae vdd vdd sg13_lv_pmos w=0.30u l=0.13u

* set-reset latch
* out_bl falls when bl is higher and sets hold to 1; both nands load the latch alike
* near minimum, each drives one gate besides the output inverter
* 64.4 uA of pull-up against two 152.8 uA NMOS in series (id_tt)
xps1 hold out_bl vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xps2 hold hold_n vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xns1 hold out_bl ns1 vss sg13_lv_nmos w=0.40u l=0.13u
xns2 ns1 hold_n vss vss sg13_lv_nmos w=0.40u l=0.13u
xpr1 hold_n out_blb vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xpr2 hold_n hold vdd vdd sg13_lv_pmos w=0.30u l=0.13u
xnr1 hold_n out_blb nr1 vss sg13_lv_nmos w=0.40u l=0.13u
xnr2 nr1 hold vss vss sg13_lv_nmos w=0.40u l=0.13u

* output driver
* 169.6 uA up against 152.8 uA down (id_tt), even edges into the 10 fF output load
* with 1.3 times the current of the inverter that drives 10 fF in 74 ps at tt and 118 ps at ss (delay table)
xpq q hold_n vdd vdd sg13_lv_pmos w=0.80u l=0.13u
xnq q hold_n vss vss sg13_lv_nmos w=0.40u l=0.13u
.ends
