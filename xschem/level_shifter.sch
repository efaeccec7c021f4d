v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -360 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 -320 0 1 {name=p2 lab=VDDD}
C {iopin.sym} -300 200 0 1 {name=p3 lab=VSS}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=A}
C {opin.sym} 1040 -110 0 0 {name=p5 lab=Y}
C {opin.sym} 1440 -110 0 0 {name=p6 lab=Y_N}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -20 0 0 {name=M1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -200 0 0 {name=M2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -20 0 0 {name=M3 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -20 0 0 {name=M4 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -200 0 0 {name=M5 w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -200 0 1 {name=M6 w=0.5u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -20 0 0 {name=M7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -200 0 0 {name=M8 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -20 0 0 {name=M9 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -200 0 0 {name=M10 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter on VDDD
for the second pull-down} -250 60 0 0 0.2 0.2 {}
N 0 -230 0 -320 {}
N 0 -170 0 -110 {}
N 0 -110 0 -50 {}
N 0 10 0 200 {}
N -40 -200 -40 -110 {}
N -40 -110 -40 -20 {}
N -300 -110 -40 -110 {}
N 0 -200 60 -200 {}
C {lab_pin.sym} 60 -200 0 1 {name=l1 sig_type=std_logic lab=VDDD}
N 0 -20 60 -20 {}
C {lab_pin.sym} 60 -20 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {latch pMOS, narrow and long
to lose against the pull-down} 620 -345 0 0 0.2 0.2 {}
T {pull-down, wide so a 1.08 V gate
overpowers the latch} 660 60 0 0 0.2 0.2 {}
N 300 -230 300 -360 {}
N 600 -230 600 -360 {}
N 300 -170 300 -50 {}
N 600 -170 600 -120 {}
N 600 -120 600 -110 {}
N 600 -110 600 -50 {}
N 300 10 300 200 {}
N 600 10 600 200 {}
N 340 -200 420 -200 {}
N 420 -200 420 -120 {}
N 420 -120 600 -120 {}
N 560 -200 480 -200 {}
N 480 -200 480 -140 {}
N 480 -140 300 -140 {}
N 0 -110 140 -110 {}
N 140 -110 140 -20 {}
N 140 -20 260 -20 {}
N 560 -20 520 -20 {}
C {lab_pin.sym} 520 -20 0 0 {name=l3 sig_type=std_logic lab=A}
N 300 -200 240 -200 {}
C {lab_pin.sym} 240 -200 0 0 {name=l4 sig_type=std_logic lab=VDD}
N 600 -200 660 -200 {}
C {lab_pin.sym} 660 -200 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 300 -20 360 -20 {}
C {lab_pin.sym} 360 -20 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 600 -20 660 -20 {}
C {lab_pin.sym} 660 -20 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {output buffer for a
switch gate or select wire} 780 100 0 0 0.2 0.2 {}
N 900 -230 900 -360 {}
N 900 -170 900 -110 {}
N 900 -110 900 -50 {}
N 900 10 900 200 {}
N 860 -200 860 -110 {}
N 860 -110 860 -20 {}
N 600 -110 860 -110 {}
N 900 -110 1040 -110 {}
N 900 -200 960 -200 {}
C {lab_pin.sym} 960 -200 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 900 -20 960 -20 {}
C {lab_pin.sym} 960 -20 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {output buffer
for RSEL_N or SH_N} 1200 100 0 0 0.2 0.2 {}
N 1300 -230 1300 -360 {}
N 1300 -170 1300 -110 {}
N 1300 -110 1300 -50 {}
N 1300 10 1300 200 {}
N 1260 -200 1260 -110 {}
N 1260 -110 1260 -20 {}
N 480 -200 480 -270 {}
N 480 -270 1220 -270 {}
N 1220 -270 1220 -110 {}
N 1220 -110 1260 -110 {}
N 1300 -110 1440 -110 {}
N 1300 -200 1360 -200 {}
C {lab_pin.sym} 1360 -200 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 1300 -20 1360 -20 {}
C {lab_pin.sym} 1360 -20 0 1 {name=l11 sig_type=std_logic lab=VSS}
N -300 -360 300 -360 {}
N 300 -360 600 -360 {}
N 600 -360 900 -360 {}
N 900 -360 1300 -360 {}
N -300 -320 0 -320 {}
N -300 200 0 200 {}
N 0 200 300 200 {}
N 300 200 600 200 {}
N 600 200 900 200 {}
N 900 200 1300 200 {}
C {lab_pin.sym} 0 -50 0 1 {name=l20 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 300 -50 0 1 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 600 -50 0 1 {name=l22 sig_type=std_logic lab=X_N}
