* replica_column_r16_f1_v5 (written by abbtrack 0.1.0)
.include dummy_cell.spice
.include replica_cell.spice
.subckt replica_column_r16_f1_v5 RWL RBL VSS_VAR VDD VSS
X0 RWL RBL VSS_VAR VDD VSS replica_cell
X1 RWL RBL VSS_VAR VDD VSS replica_cell
X2 RWL RBL VSS_VAR VDD VSS replica_cell
X3 RWL RBL VSS_VAR VDD VSS replica_cell
X4 RWL RBL VSS_VAR VDD VSS replica_cell
X5 RBL VDD VSS dummy_cell
X6 RBL VDD VSS dummy_cell
X7 RBL VDD VSS dummy_cell
X8 RBL VDD VSS dummy_cell
X9 RBL VDD VSS dummy_cell
X10 RBL VDD VSS dummy_cell
X11 RBL VDD VSS dummy_cell
X12 RBL VDD VSS dummy_cell
X13 RBL VDD VSS dummy_cell
X14 RBL VDD VSS dummy_cell
X15 RWL RBL VSS VDD VSS replica_cell
.ends replica_column_r16_f1_v5
