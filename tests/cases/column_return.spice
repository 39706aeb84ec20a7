* column_return (written by abbtrack 0.1.0)
.subckt column_return PRE HOLD PREG_B VDD VSS
XNH PREG_B HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNP PREG_B PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPH P1 HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPP PREG_B PRE P1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends column_return
