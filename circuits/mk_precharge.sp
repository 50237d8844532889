* modest-key column precharge, write and skew driver
* currents at |vgs| = |vds| = vdd from the id tables of make tables, stacks with every gate on

.subckt mk_precharge bl blb pre_n wen d bl_z bl_s blb_z blb_s vsk vz vdd vss

* precharge
* 127.3 uA each (id_tt, 74.8 at ss) restores a fully written bitline well inside the 10 ns low phase
xpbl bl pre_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u
xpblb blb pre_n vdd vdd sg13_lv_pmos w=0.60u l=0.13u
* equaliser at half width, 64.4 uA (id_tt), it only evens out what the precharge leaves
xpeq bl pre_n blb vdd sg13_lv_pmos w=0.30u l=0.13u

* write data latch, open while wen is low and shut for the write
* it follows wen through two inverters, so it opens only after the write stacks are off, and d may move at the
* falling clock edge while the wordline is still closing
* no delay table applies, the timing is the order of the edges. 82.2 uA down, 64.4 uA up (id_tt)
xwibn wenb wen vss vss sg13_lv_nmos w=0.15u l=0.13u
xwibp wenb wen vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xwidn wend wenb vss vss sg13_lv_nmos w=0.15u l=0.13u
xwidp wend wenb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* input gate, 116.9 uA through the nmos and 64.4 through the pmos (id_tt) into one inverter and the keeper
xltn d wenb dx vss sg13_lv_nmos w=0.3u l=0.13u
xltp d wend dx vdd sg13_lv_pmos w=0.3u l=0.13u
* inverter, minimum, it drives one write gate and the keeper, 82.2 uA down and 64.4 uA up (id_tt)
xldn d_n dx vss vss sg13_lv_nmos w=0.15u l=0.13u
xldp d_n dx vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* keeper, minimum, closed only while the input gate is shut
* dl also drives the blb write gate, so 82.2 uA down and 64.4 uA up like the inverter above (id_tt). no table
* applies to the feedback gates, which pass only the keeper's current
xlkn dl d_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xlkp dl d_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlfn dl wend dx vss sg13_lv_nmos w=0.15u l=0.13u
xlfp dl wenb dx vdd sg13_lv_pmos w=0.15u l=0.13u

* write pull-downs
* two in series at 5x the access width hold the written bitline near vss against the cell pull-up at sf,
* 103.6 uA for the pair (id_stack_sf) against 37.9 uA (id_sf)
* the wen device sits on the bitline, so data edges do not couple into it
xnwbl bl wen wbl vss sg13_lv_nmos w=0.80u l=0.13u
xndbl wbl d_n vss vss sg13_lv_nmos w=0.80u l=0.13u
xnwblb blb wen wblb vss sg13_lv_nmos w=0.80u l=0.13u
xndblb wblb dl vss vss sg13_lv_nmos w=0.80u l=0.13u

* skew switches
* minimum size for the least injected charge, and still a few kohm, far below what 40 ns of settling needs
* 82.2 uA at full drive (id_tt, 48.8 at ss), though no current flows once they have settled
* all four are identical, so the vsk and vz sides of a column inject alike
xnblz bl bl_z vz vss sg13_lv_nmos w=0.15u l=0.13u
xnbls bl bl_s vsk vss sg13_lv_nmos w=0.15u l=0.13u
xnblbz blb blb_z vz vss sg13_lv_nmos w=0.15u l=0.13u
xnblbs blb blb_s vsk vss sg13_lv_nmos w=0.15u l=0.13u

.ends
