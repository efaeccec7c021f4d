v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VBP}
C {iopin.sym} -400 80 0 0 {name=p3 lab=COL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP l=8u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=COL}
C {lab_pin.sym} 20 0 0 0 {name=l7 lab=VDD}
T {column load: 1:1 copy of the VBP diode, saturated down to 0.25 V} 50 -20 0 0 0.2 0.2 {}
