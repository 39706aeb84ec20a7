* dummy_cell (written by abbtrack 0.1.0)
.include replica_cell.spice
.subckt dummy_cell BL VDD VSS
X0 VSS BL VSS VDD VSS replica_cell
.ends dummy_cell
