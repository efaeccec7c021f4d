v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -200 60 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 90 0 0 {name=p4 lab=A}
C {opin.sym} -200 120 0 0 {name=p5 lab=Y}
C {opin.sym} -200 150 0 0 {name=p6 lab=Y_N}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {inverter on VDDD for the second pull-down} 240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 620 30 0 1 {name=l7 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=VDDD}
T {inverter on VDDD for the second pull-down} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M3 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {pull-down, wide so a 1.08 V gate overpowers the latch} 1040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=M4 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l13 sig_type=std_logic lab=X}
C {lab_pin.sym} 1380 0 0 0 {name=l14 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 1420 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {pull-down, wide so a 1.08 V gate overpowers the latch} 1440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=M5 w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 300 0 0 {name=l18 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 330 0 1 {name=l19 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 220 300 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {latch pMOS, narrow and long to lose against the pull-down} 240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=M6 w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l22 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 620 330 0 1 {name=l23 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {latch pMOS, narrow and long to lose against the pull-down} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=M7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l25 sig_type=std_logic lab=Y}
C {lab_pin.sym} 980 300 0 0 {name=l26 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 1020 330 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {output buffer for a switch gate or select wire} 1040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 300 0 0 {name=M8 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 300 0 0 {name=l30 sig_type=std_logic lab=X_N}
C {lab_pin.sym} 1420 330 0 1 {name=l31 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1420 300 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {output buffer for a switch gate or select wire} 1440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=M9 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l33 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 180 600 0 0 {name=l34 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 630 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {output buffer for RSEL_N or SH_N} 240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=M10 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l38 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 630 0 1 {name=l39 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 620 600 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {output buffer for RSEL_N or SH_N} 640 530 0 0 0.2 0.2 {}
