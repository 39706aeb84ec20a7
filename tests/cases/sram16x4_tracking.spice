* sram16x4_tracking (written by abbtrack 0.1.0)
.include inv_n1000_p2000.spice
.include inv_n500_p1000.spice
.include nor2_n1000_p2000.spice
.include rc_line_6x5000_w500_c2000x200.spice
.include tdinv_n1500_p500_s500.spice
.include tracking_row_c4.spice
.subckt sram16x4_tracking TCLK X TWL_GD TWL_RC VDD VSS
Xdrv0 TCLK TWLB VDD VSS inv_n1000_p2000
Xdrv1 TWLB TWL VDD VSS inv_n1000_p2000
Xgd0 TCLK GD1 VDD VSS tdinv_n1500_p500_s500
Xgd1 GD1 TWL_GD VDD VSS inv_n500_p1000
Xnor TWL_GD TWL_RC X VDD VSS nor2_n1000_p2000
Xbuf1 RCB TWL_RC VDD VSS inv_n500_p1000
Xbuf0 RCE RCB VDD VSS inv_n500_p1000
Xrow TWL VDD VSS tracking_row_c4
Xline TWL RCE VSS rc_line_6x5000_w500_c2000x200
.ends sram16x4_tracking
