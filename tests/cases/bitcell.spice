* bitcell (written by abbtrack 0.1.0)
.subckt bitcell WL BL BLB Q QB VDD VSS
XPGL BL WL Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPDL Q QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XPUL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPDR QB Q VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XPUR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPGR BLB WL QB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends bitcell
