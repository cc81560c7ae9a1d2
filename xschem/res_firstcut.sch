v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Resistor array of the plan's first cut, res_firstcut: R1 8, R2A 87, R2B 87 and R3 36 res_xhigh_po_1p41 units in series} -160 -300 0 0 0.4 0.4 {}
T {234 dummies with both ends and the bulk on VSS, the bulk of every unit on VSS} -160 -260 0 0 0.3 0.3 {}
T {L is the unit length of the sizing JSON, which the layout takes too} -160 -230 0 0 0.3 0.3 {}
C {iopin.sym} -200 -160 0 1 {name=p1 lab=R1_P}
C {iopin.sym} -200 -130 0 1 {name=p2 lab=R1_N}
C {iopin.sym} -200 -100 0 1 {name=p3 lab=R2A_P}
C {iopin.sym} -200 -70 0 1 {name=p4 lab=R2A_N}
C {iopin.sym} -200 -40 0 1 {name=p5 lab=R2B_P}
C {iopin.sym} -200 -10 0 1 {name=p6 lab=R2B_N}
C {iopin.sym} -200 20 0 1 {name=p7 lab=R3_P}
C {iopin.sym} -200 50 0 1 {name=p8 lab=R3_N}
C {iopin.sym} -200 80 0 1 {name=p9 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 0 0 0 {name=R1[7:0] L=24.9 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=R1_P,R1_S[1:7]}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=R1_S[1:7],R1_N}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 0 0 0 {name=R2A[86:0] L=24.9 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l4 sig_type=std_logic lab=R2A_P,R2A_S[1:86]}
C {lab_pin.sym} 200 30 0 0 {name=l5 sig_type=std_logic lab=R2A_S[1:86],R2A_N}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 0 0 0 {name=R2B[86:0] L=24.9 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l7 sig_type=std_logic lab=R2B_P,R2B_S[1:86]}
C {lab_pin.sym} 400 30 0 0 {name=l8 sig_type=std_logic lab=R2B_S[1:86],R2B_N}
C {lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 0 0 0 {name=R3[35:0] L=24.9 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l10 sig_type=std_logic lab=R3_P,R3_S[1:35]}
C {lab_pin.sym} 600 30 0 0 {name=l11 sig_type=std_logic lab=R3_S[1:35],R3_N}
C {lab_pin.sym} 580 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 800 0 0 0 {name=D[233:0] L=24.9 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
