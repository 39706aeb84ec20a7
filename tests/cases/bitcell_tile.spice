* bitcell_tile (written by abbtrack 0.1.0)
.include bitcell.spice
.subckt bitcell_tile WL BL BLB VDD VSS Q QB
X0 WL BL BLB Q QB VDD VSS bitcell
X1 VSS BL BLB Q1 QB1 VDD VSS bitcell
.ends bitcell_tile
