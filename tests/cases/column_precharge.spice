* column_precharge (written by abbtrack 0.1.0)
.subckt column_precharge PRE BL BLB VDD VSS
XPL BL PRE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPE BL PRE BLB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XPR BLB PRE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends column_precharge
