v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -240 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 200 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=IN}
C {opin.sym} 640 80 0 0 {name=p4 lab=HOLD}
C {ipin.sym} -300 0 0 0 {name=p5 lab=SH}
C {ipin.sym} -300 -160 0 0 {name=p6 lab=SH_N}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 0 0 0 {name=M1 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 2 0 {name=M2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 110 0 0 {name=C1 model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
T {nMOS switch for the lower column range,
small for low injection} -290 30 0 0 0.2 0.2 {}
T {pMOS switch for the upper column range,
small for low injection} 450 -60 0 0 0.2 0.2 {}
T {hold capacitor, 250 fF for
130 uV of kTC noise at 70 C} 600 100 0 0 0.2 0.2 {}
N -300 -80 0 -80 {}
N 0 -80 300 -80 {}
N 0 -30 0 -80 {}
N 300 -30 300 -80 {}
N 0 30 0 80 {}
N 300 30 300 80 {}
N 0 80 300 80 {}
N 300 80 480 80 {}
N 480 80 640 80 {}
N -300 0 -40 0 {}
N -300 -160 420 -160 {}
N 420 -160 420 0 {}
N 420 0 340 0 {}
N 0 0 60 0 {}
C {lab_pin.sym} 60 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
N 300 0 240 0 {}
C {lab_pin.sym} 240 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
N -300 200 480 200 {}
N 480 200 480 140 {}
