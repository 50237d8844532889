* modest-key 6T bitcell
* q sits on bl, so a cell that starts with q high reads as 1

.subckt mk_bitcell_half out in bit wl vdda vss
* pull-up pair decides the start-up, so both stay at minimum size
xpu out in vdda vdda sg13_lv_pmos w=0.15u l=0.13u
* twice the access width for a cell ratio near 2 (read margin)
xpd out in vss vss sg13_lv_nmos w=0.30u l=0.13u
* minimum length keeps pull-up to access below 1 for writes at sf
xpg bit wl out vss sg13_lv_nmos w=0.15u l=0.13u
.ends

.subckt mk_bitcell bl blb wl vdda vss
xleft q qb bl wl vdda vss mk_bitcell_half
xright qb q blb wl vdda vss mk_bitcell_half
.ends
