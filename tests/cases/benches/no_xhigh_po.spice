* hand-made: a cell with no xhigh_po body, which the rtc bench must refuse
.subckt bgr500 VDD VSS VREF VPTAT VBP
XR1 VREF VSS VSS sky130_fd_pr__res_high_po_1p41 L=24 mult=1 m=1
XM1 VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=8 nf=1 m=1
.ends bgr500
