* tracking_row_c4 (written by abbtrack 0.1.0)
.include twl_load.spice
.subckt tracking_row_c4 TWL VDD VSS
X0 TWL VDD VSS twl_load
X1 TWL VDD VSS twl_load
X2 TWL VDD VSS twl_load
X3 TWL VDD VSS twl_load
.ends tracking_row_c4
