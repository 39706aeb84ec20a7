* column_return_inv (written by abbtrack 0.1.0)
.subckt column_return_inv PREG_B PREG VDD VSS
XN PREG PREG_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP PREG PREG_B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends column_return_inv
