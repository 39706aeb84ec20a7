* nor2_n1000_p2000 (written by abbtrack 0.1.0)
.subckt nor2_n1000_p2000 A B Y VDD VSS
XNA Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNB Y B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPA PS A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XPB Y B PS VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends nor2_n1000_p2000
