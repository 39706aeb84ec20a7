* pswitch_p1000 (written by abbtrack 0.1.0)
.subckt pswitch_p1000 A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends pswitch_p1000
