v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode PMOS mirror example, 1:1:1: each output a unit of three series segments of W/L 12/20 and a cascode of 12/20} -160 -300 0 0 0.4 0.4 {}
T {Mirror gates on VBP, cascode gates on VBC, sources and n-well on VDD. Six dummy segments and two dummy cascodes with every terminal on VDD} -160 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -160 0 1 {name=p1 lab=OUT1}
C {iopin.sym} -200 -130 0 1 {name=p2 lab=OUT2}
C {iopin.sym} -200 -100 0 1 {name=p3 lab=OUT3}
C {iopin.sym} -200 -70 0 1 {name=p4 lab=VBP}
C {iopin.sym} -200 -40 0 1 {name=p5 lab=VBC}
C {iopin.sym} -200 -10 0 1 {name=p6 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1[2:0] W=12 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=O1_S[1:2],O1_X}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=VDD,O1_S[1:2]}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MC1 W=12 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 220 -30 0 1 {name=l6 sig_type=std_logic lab=O1_X}
C {lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M2[2:0] W=12 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 sig_type=std_logic lab=O2_S[1:2],O2_X}
C {lab_pin.sym} 420 -30 0 1 {name=l10 sig_type=std_logic lab=VDD,O2_S[1:2]}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MC2 W=12 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l13 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 620 -30 0 1 {name=l14 sig_type=std_logic lab=O2_X}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=M3[2:0] W=12 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l17 sig_type=std_logic lab=O3_S[1:2],O3_X}
C {lab_pin.sym} 820 -30 0 1 {name=l18 sig_type=std_logic lab=VDD,O3_S[1:2]}
C {lab_pin.sym} 780 0 0 0 {name=l19 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MC3 W=12 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l21 sig_type=std_logic lab=OUT3}
C {lab_pin.sym} 1020 -30 0 1 {name=l22 sig_type=std_logic lab=O3_X}
C {lab_pin.sym} 980 0 0 0 {name=l23 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=DM[5:0] W=12 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -30 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=DC[1:0] W=12 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -30 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
