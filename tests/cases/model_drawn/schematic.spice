* a schematic column: its cells are instances of mk_bitcell
.subckt mk_column wl5 bl blb vdda vss
xcell5 bl blb wl5 vdda vss mk_bitcell
.ends
