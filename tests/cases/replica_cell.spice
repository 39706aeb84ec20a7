* replica_cell (written by abbtrack 0.1.0)
.subckt replica_cell WL BL SRC VDD VSS
XPGL BL WL Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPDL Q VDD SRC VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XPUL Q VDD VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPDR VDD Q SRC VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XPUR VDD Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPGR VDD WL VDD VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends replica_cell
