* tdinv_n1000_p500_s500 (written by abbtrack 0.1.0)
.subckt tdinv_n1000_p500_s500 A Y VDD VSS
XS A VDD NG VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN Y NG VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XP Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends tdinv_n1000_p500_s500
