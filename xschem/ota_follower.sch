v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 220 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=IN}
C {opin.sym} 560 -110 0 0 {name=p4 lab=OUT}
C {ipin.sym} -300 120 0 0 {name=p5 lab=VBN}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -20 0 0 {name=M1 w=40u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -20 0 1 {name=M2 w=40u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -200 0 1 {name=M3 w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=M4 w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 120 0 0 {name=M5 w=8.5u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror diode, small so its pole
stays far above the GBW} -280 -250 0 0 0.2 0.2 {}
T {mirror output, same size
as the diode} 460 -250 0 0 0.2 0.2 {}
T {input pair near weak inversion,
long L for 46 dB of gain} -280 -80 0 0 0.2 0.2 {}
T {input pair, gate on OUT closes
the follower loop} 440 10 0 0 0.2 0.2 {}
T {tail, 8.5u/4u copy of the 2u/4u
VBN leg for about 4 uA} 300 150 0 0 0.2 0.2 {}
N -300 -300 0 -300 {}
N 0 -300 320 -300 {}
N 0 -300 0 -230 {}
N 320 -300 320 -230 {}
N 40 -200 160 -200 {}
N 160 -200 280 -200 {}
N 0 -170 0 -140 {}
N 0 -140 0 -50 {}
N 160 -200 160 -140 {}
N 160 -140 0 -140 {}
N 320 -170 320 -110 {}
N 320 -110 320 -50 {}
N 320 -110 400 -110 {}
N 400 -110 560 -110 {}
N 360 -20 400 -20 {}
N 400 -20 400 -110 {}
N 0 10 0 60 {}
N 0 60 160 60 {}
N 320 10 320 60 {}
N 320 60 160 60 {}
N 160 60 160 90 {}
N -300 -20 -40 -20 {}
N -300 120 120 120 {}
N -300 220 160 220 {}
N 160 220 160 150 {}
N 0 -200 -60 -200 {}
C {lab_pin.sym} -60 -200 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 320 -200 380 -200 {}
C {lab_pin.sym} 380 -200 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 0 -20 60 -20 {}
C {lab_pin.sym} 60 -20 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 320 -20 260 -20 {}
C {lab_pin.sym} 260 -20 0 0 {name=l4 sig_type=std_logic lab=VSS}
N 160 120 220 120 {}
C {lab_pin.sym} 220 120 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -50 0 1 {name=l6 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 0 10 0 1 {name=l7 sig_type=std_logic lab=tail}
