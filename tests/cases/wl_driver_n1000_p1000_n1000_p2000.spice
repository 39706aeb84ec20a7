* wl_driver_n1000_p1000_n1000_p2000 (written by abbtrack 0.1.0)
.subckt wl_driver_n1000_p1000_n1000_p2000 SEL WLEN WL VDD VSS
XNA WLB WLEN NS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNB NS SEL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPA WLB WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPB WLB SEL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XN WL WLB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XP WL WLB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends wl_driver_n1000_p1000_n1000_p2000
