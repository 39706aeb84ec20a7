* column_sense (written by abbtrack 0.1.0)
.subckt column_sense SAE BL BLB S SB VDD VSS
XNT TAIL SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XNIL XL BL TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=1
XNIR XR BLB TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=1
XNXL SB S XL VSS sg13_lv_nmos w=4u l=0.13u ng=1
XNXR S SB XR VSS sg13_lv_nmos w=4u l=0.13u ng=1
XPXL SB S VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XPXR S SB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XPRL SB SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XPRR S SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends column_sense
