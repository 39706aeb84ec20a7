* column_write (written by abbtrack 0.1.0)
.include inv_n500_p1000.spice
.subckt column_write WE DIN BL BLB VDD VSS
Xinv DIN DINB VDD VSS inv_n500_p1000
XNL BL DINB WL_N VSS sg13_lv_nmos w=1u l=0.13u ng=1
XEL WL_N WE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNR BLB DIN WR_N VSS sg13_lv_nmos w=1u l=0.13u ng=1
XER WR_N WE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends column_write
