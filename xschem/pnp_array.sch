v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PNP array of bgr500: Q1 is the centre unit, Q2 the eight around it} -160 -300 0 0 0.4 0.4 {}
T {base and collector of every unit on VSS} -160 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -160 0 1 {name=p1 lab=E1}
C {iopin.sym} -200 -120 0 1 {name=p2 lab=E2}
C {iopin.sym} -200 -80 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q2_1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=E2}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 200 0 0 0 {name=Q2_2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l4 sig_type=std_logic lab=E2}
C {lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 400 0 0 0 {name=Q2_3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=E2}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 0 200 0 0 {name=Q2_4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l10 sig_type=std_logic lab=E2}
C {lab_pin.sym} -20 200 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 200 200 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 sig_type=std_logic lab=E1}
C {lab_pin.sym} 180 200 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 230 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 400 200 0 0 {name=Q2_5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l16 sig_type=std_logic lab=E2}
C {lab_pin.sym} 380 200 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 230 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 0 400 0 0 {name=Q2_6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l19 sig_type=std_logic lab=E2}
C {lab_pin.sym} -20 400 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 430 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 200 400 0 0 {name=Q2_7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l22 sig_type=std_logic lab=E2}
C {lab_pin.sym} 180 400 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 430 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 400 400 0 0 {name=Q2_8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l25 sig_type=std_logic lab=E2}
C {lab_pin.sym} 380 400 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 430 0 0 {name=l27 sig_type=std_logic lab=VSS}
