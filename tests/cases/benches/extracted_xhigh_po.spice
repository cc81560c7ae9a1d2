* hand-made: extracted-style netlist, lower case names, a continuation line, spaces around = and Magic node names
.subckt bgr500 VDD VSS VREF VPTAT VBP
xr1 a_n120_340# VREF VSS sky130_fd_pr__res_xhigh_po_1p41 l=24
xR2[0] VREF VSS VSS SKY130_FD_PR__RES_XHIGH_PO_0P35
+ l = 27 mult=1
X3 VPTAT VBP VSS sky130_fd_pr__res_xhigh_po w=1.41 l=24
xm1 VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=20 w=8
.ends
