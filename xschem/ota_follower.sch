v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 60 0 0 {name=p3 lab=IN}
C {opin.sym} -200 90 0 0 {name=p4 lab=OUT}
C {ipin.sym} -200 120 0 0 {name=p5 lab=VBN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M1 w=40u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input pair near weak inversion, long L for 46 dB of gain} 240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M2 w=40u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input pair, gate on OUT closes the follower loop} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M3 w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {mirror diode, small so its pole stays far above the GBW} 1040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=M4 w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l14 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1420 30 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1420 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {mirror output, same size as the diode} 1440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=M5 w=8.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 300 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 330 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {tail, 8.5u/4u copy of the 2u/4u VBN leg for about 4 uA} 240 230 0 0 0.2 0.2 {}
