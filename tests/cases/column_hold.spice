* column_hold (written by abbtrack 0.1.0)
.subckt column_hold SAE S SB HOLD_B VDD VSS
XNB HOLD_B SB N1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNA N1 SAE N2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNS N2 S VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XPB HOLD_B SB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPA HOLD_B SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPS HOLD_B S VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends column_hold
