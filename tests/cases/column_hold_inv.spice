* column_hold_inv (written by abbtrack 0.1.0)
.subckt column_hold_inv HOLD_B HOLD VDD VSS
XN HOLD HOLD_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP HOLD HOLD_B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends column_hold_inv
