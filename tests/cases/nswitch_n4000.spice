* nswitch_n4000 (written by abbtrack 0.1.0)
.subckt nswitch_n4000 A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
.ends nswitch_n4000
