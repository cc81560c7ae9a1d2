* res_array with the bulk of the last dummy off VSS
.subckt res_array R1_P R1_N R2_P R2_N VSS
X0 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.9
X1 R1_P a_n35_2474# VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.9
X2 a_n35_2474# R1_N VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.9
X3 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.9
X4 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35
+ l=24.9
X5 R2_P a_1195_2474# VSS sky130_fd_pr__res_xhigh_po_0p35 l = 24.9
X6 a_1195_2474# R2_N VSS sky130_fd_pr__res_xhigh_po_0p35 l=24.9
X7 VSS VSS a_n210_n210# sky130_fd_pr__res_xhigh_po_0p35 l=24.9
.ends res_array
