* modest-key 6T bitcell
* q sits on bl, so a cell that starts with q high reads as 1
* currents at |vgs| = |vds| = vdd from the id tables of make tables

.subckt mk_bitcell_half out in bit wl vdda vss
* the mismatch of the pull-up pair sets the start-up value and its spread, so both stay at minimum size
* 37.9 uA at sf (id_sf) is 0.72 of the access current, so a write still wins
xpu out in vdda vdda sg13_lv_pmos w=0.15u l=0.13u
* 116.9 uA against the access device's 82.2 uA (id_tt), a current ratio of 1.42 (1.31 at fs) for the
* read margin; 0.20 um would give only 87.9 uA, because the current per um rises toward minimum width
xpd out in vss vss sg13_lv_nmos w=0.30u l=0.13u
* minimum size, 82.2 uA (id_tt) and 52.9 uA at sf against the pull-up's 37.9 uA
xpg bit wl out vss sg13_lv_nmos w=0.15u l=0.13u
.ends

.subckt mk_bitcell bl blb wl vdda vss
xleft q qb bl wl vdda vss mk_bitcell_half
xright qb q blb wl vdda vss mk_bitcell_half
.ends
