v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 1 {name=p1 lab=VDD}
C {ipin.sym} -200 0 0 0 {name=p2 lab=VBP}
C {iopin.sym} 200 100 0 0 {name=p3 lab=COL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP l=8u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {column load: 1:1 copy of the VBP diode,
saturated down to 0.25 V} 90 -30 0 0 0.2 0.2 {}
N -200 -100 20 -100 {}
N 20 -100 20 -30 {}
N -200 0 -20 0 {}
N 20 30 20 100 {}
N 20 100 200 100 {}
N 20 0 60 0 {}
C {lab_pin.sym} 60 0 0 1 {name=l1 sig_type=std_logic lab=VDD}
