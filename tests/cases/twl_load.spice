* twl_load (written by abbtrack 0.1.0)
.include bitcell.spice
.subckt twl_load TWL VDD VSS
X0 TWL VSS VDD VSS VDD VDD VSS bitcell
.ends twl_load
