v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 60 0 0 {name=p3 lab=IN}
C {opin.sym} -200 90 0 0 {name=p4 lab=HOLD}
C {ipin.sym} -200 120 0 0 {name=p5 lab=SH}
C {ipin.sym} -200 150 0 0 {name=p6 lab=SH_N}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M1 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=SH}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {nMOS switch for the lower column range, small for low injection} 240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=SH_N}
C {lab_pin.sym} 620 30 0 1 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {pMOS switch for the upper column range, small for low injection} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C1 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l9 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1000 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {hold capacitor, 250 fF for 130 uV of kTC noise at 70 C} 1040 -70 0 0 0.2 0.2 {}
