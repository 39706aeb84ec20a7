* wl_driver_n500_p800_n700_p1500 (written by abbtrack 0.1.0)
.subckt wl_driver_n500_p800_n700_p1500 SEL WLEN WL VDD VSS
XNA WLB WLEN NS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNB NS SEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPA WLB WLEN VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XPB WLB SEL VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XN WL WLB VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XP WL WLB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
.ends wl_driver_n500_p800_n700_p1500
