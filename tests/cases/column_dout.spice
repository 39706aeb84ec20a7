* column_dout (written by abbtrack 0.1.0)
.include nand2_n1000_p1000.spice
.subckt column_dout S SB DOUT VDD VSS
Xset DOUTB SB DOUT VDD VSS nand2_n1000_p1000
Xreset DOUT S DOUTB VDD VSS nand2_n1000_p1000
.ends column_dout
