* one column: 16 cells, precharge, write and skew driver, sense amplifier

.subckt mk_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen d bl_z bl_s blb_z blb_s sae vsk vz q vdd vdda vss
* cells
xcell0 bl blb wl0 vdda vss mk_bitcell
xcell1 bl blb wl1 vdda vss mk_bitcell
xcell2 bl blb wl2 vdda vss mk_bitcell
xcell3 bl blb wl3 vdda vss mk_bitcell
xcell4 bl blb wl4 vdda vss mk_bitcell
xcell5 bl blb wl5 vdda vss mk_bitcell
xcell6 bl blb wl6 vdda vss mk_bitcell
xcell7 bl blb wl7 vdda vss mk_bitcell
xcell8 bl blb wl8 vdda vss mk_bitcell
xcell9 bl blb wl9 vdda vss mk_bitcell
xcell10 bl blb wl10 vdda vss mk_bitcell
xcell11 bl blb wl11 vdda vss mk_bitcell
xcell12 bl blb wl12 vdda vss mk_bitcell
xcell13 bl blb wl13 vdda vss mk_bitcell
xcell14 bl blb wl14 vdda vss mk_bitcell
xcell15 bl blb wl15 vdda vss mk_bitcell

* bitline drivers
xdrive bl blb pre_n wen d bl_z bl_s blb_z blb_s vsk vz vdd vss mk_precharge

xsense bl blb sae q vdd vss mk_sense

.ends
