v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -420 -680 0 1 {name=p1 lab=VDD}
C {iopin.sym} -420 -720 0 1 {name=p2 lab=VSTI}
C {iopin.sym} -420 280 0 1 {name=p3 lab=VSS}
C {opin.sym} 1500 -480 0 0 {name=p4 lab=VBP}
C {opin.sym} 2260 -250 0 0 {name=p5 lab=VBN}
C {opin.sym} 3660 -300 0 0 {name=p6 lab=VLIM}
C {opin.sym} 2660 -300 0 0 {name=p7 lab=VRP}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -560 0 1 {name=MPA l=8u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -560 0 0 {name=MPB l=8u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -420 0 1 {name=MPCA l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -420 0 0 {name=MPCB l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -240 0 1 {name=MNCA l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -240 0 0 {name=MNCB l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -60 0 1 {name=M1 l=1u w=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -60 0 0 {name=M2 l=1u w=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=R1 w=1u l=220u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -560 0 0 {name=MPN l=8u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -420 0 0 {name=MPCN l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 -60 0 1 {name=MNB l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -560 0 0 {name=MRP l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 -60 0 0 {name=MNR l=19u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3480 -560 0 0 {name=MLIM l=8u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 -60 0 0 {name=MNL l=41u w=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 -560 0 0 {name=MS2 l=200u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 -240 0 0 {name=MS3 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 -60 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -240 0 0 {name=MNCB_2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -240 0 0 {name=MNCB_3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -240 0 0 {name=MNCB_4 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -240 0 0 {name=MNCB_5 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -240 0 0 {name=MNCB_6 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -240 0 0 {name=MNCB_7 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -240 0 0 {name=MNCB_8 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -60 0 0 {name=M2_2 l=1u w=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -60 0 0 {name=M2_3 l=1u w=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -60 0 0 {name=M2_4 l=1u w=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -60 0 0 {name=M2_5 l=1u w=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -60 0 0 {name=M2_6 l=1u w=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -60 0 0 {name=M2_7 l=1u w=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -60 0 0 {name=M2_8 l=1u w=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {mirror: 1:1 with MPB, long L,
IC near 1 for a low saturation voltage} -400 -610 0 0 0.2 0.2 {}
T {pMOS cascode: matches MPCB
so MPA sees the VSG of MPB} -400 -470 0 0 0.2 0.2 {}
T {nMOS cascode diode} -400 -280 0 0 0.2 0.2 {}
T {pair unit: W/L 50 keeps IC below
0.1 at 1.25 uA, body on VSS} -400 -110 0 0 0.2 0.2 {}
N 0 -590 0 -680 {}
N 0 -530 0 -450 {}
N 0 -390 0 -270 {}
N 0 -210 0 -90 {}
N 0 -30 0 280 {}
N 60 -240 60 -300 {}
N 60 -300 0 -300 {}
N 60 -60 60 -120 {}
N 60 -120 0 -120 {}
N 0 -490 40 -490 {}
C {lab_pin.sym} 40 -490 0 1 {name=l1 sig_type=std_logic lab=PA}
N 0 -340 40 -340 {}
C {lab_pin.sym} 40 -340 0 1 {name=l2 sig_type=std_logic lab=NC}
N 0 -160 40 -160 {}
C {lab_pin.sym} 40 -160 0 1 {name=l3 sig_type=std_logic lab=NG}
N 0 -560 -60 -560 {}
C {lab_pin.sym} -60 -560 0 0 {name=l4 sig_type=std_logic lab=VDD}
N 0 -420 -60 -420 {}
C {lab_pin.sym} -60 -420 0 0 {name=l5 sig_type=std_logic lab=VDD}
N 0 -240 -60 -240 {}
C {lab_pin.sym} -60 -240 0 0 {name=l6 sig_type=std_logic lab=VSS}
N 0 -60 -60 -60 {}
C {lab_pin.sym} -60 -60 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {VBP diode: the column load
is a 1:1 copy of this device} 440 -620 0 0 0.2 0.2 {}
T {cascode diode: sets PC
one VSG below VBP} 440 -440 0 0 0.2 0.2 {}
N 40 -560 240 -560 {}
N 240 -560 260 -560 {}
N 40 -420 240 -420 {}
N 240 -420 260 -420 {}
N 40 -240 60 -240 {}
N 60 -240 260 -240 {}
N 40 -60 60 -60 {}
N 60 -60 260 -60 {}
N 300 -590 300 -680 {}
N 300 -530 300 -480 {}
N 300 -480 300 -450 {}
N 240 -560 240 -500 {}
N 240 -500 300 -500 {}
N 240 -420 240 -360 {}
N 240 -360 300 -360 {}
N 300 -560 360 -560 {}
C {lab_pin.sym} 360 -560 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 300 -420 360 -420 {}
C {lab_pin.sym} 360 -420 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 300 -480 1500 -480 {}
N 300 -330 260 -330 {}
C {lab_pin.sym} 260 -330 0 0 {name=l10 sig_type=std_logic lab=PC}
T {8x MNCA: holds M2 drain near
the M1 drain voltage} 1860 -290 0 0 0.2 0.2 {}
T {K = 8 units of M1, body on VSS
so I = Vt ln(8) / R} 1860 -110 0 0 0.2 0.2 {}
N 300 -390 300 -300 {}
N 300 -300 300 -270 {}
N 300 -210 300 -150 {}
N 300 -150 300 -90 {}
N 300 -30 300 20 {}
N 300 -240 340 -240 {}
C {lab_pin.sym} 340 -240 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 300 -60 340 -60 {}
C {lab_pin.sym} 340 -60 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 500 -270 500 -300 {}
N 460 -240 430 -240 {}
C {lab_pin.sym} 430 -240 0 0 {name=l13 sig_type=std_logic lab=NC}
N 460 -60 430 -60 {}
C {lab_pin.sym} 430 -60 0 0 {name=l14 sig_type=std_logic lab=NG}
N 500 -210 500 -150 {}
N 500 -150 500 -90 {}
N 500 -30 500 20 {}
N 500 -240 540 -240 {}
C {lab_pin.sym} 540 -240 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 500 -60 540 -60 {}
C {lab_pin.sym} 540 -60 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 700 -270 700 -300 {}
N 660 -240 630 -240 {}
C {lab_pin.sym} 630 -240 0 0 {name=l17 sig_type=std_logic lab=NC}
N 660 -60 630 -60 {}
C {lab_pin.sym} 630 -60 0 0 {name=l18 sig_type=std_logic lab=NG}
N 700 -210 700 -150 {}
N 700 -150 700 -90 {}
N 700 -30 700 20 {}
N 700 -240 740 -240 {}
C {lab_pin.sym} 740 -240 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 700 -60 740 -60 {}
C {lab_pin.sym} 740 -60 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 900 -270 900 -300 {}
N 860 -240 830 -240 {}
C {lab_pin.sym} 830 -240 0 0 {name=l21 sig_type=std_logic lab=NC}
N 860 -60 830 -60 {}
C {lab_pin.sym} 830 -60 0 0 {name=l22 sig_type=std_logic lab=NG}
N 900 -210 900 -150 {}
N 900 -150 900 -90 {}
N 900 -30 900 20 {}
N 900 -240 940 -240 {}
C {lab_pin.sym} 940 -240 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 900 -60 940 -60 {}
C {lab_pin.sym} 940 -60 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 1100 -270 1100 -300 {}
N 1060 -240 1030 -240 {}
C {lab_pin.sym} 1030 -240 0 0 {name=l25 sig_type=std_logic lab=NC}
N 1060 -60 1030 -60 {}
C {lab_pin.sym} 1030 -60 0 0 {name=l26 sig_type=std_logic lab=NG}
N 1100 -210 1100 -150 {}
N 1100 -150 1100 -90 {}
N 1100 -30 1100 20 {}
N 1100 -240 1140 -240 {}
C {lab_pin.sym} 1140 -240 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 1100 -60 1140 -60 {}
C {lab_pin.sym} 1140 -60 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 1300 -270 1300 -300 {}
N 1260 -240 1230 -240 {}
C {lab_pin.sym} 1230 -240 0 0 {name=l29 sig_type=std_logic lab=NC}
N 1260 -60 1230 -60 {}
C {lab_pin.sym} 1230 -60 0 0 {name=l30 sig_type=std_logic lab=NG}
N 1300 -210 1300 -150 {}
N 1300 -150 1300 -90 {}
N 1300 -30 1300 20 {}
N 1300 -240 1340 -240 {}
C {lab_pin.sym} 1340 -240 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 1300 -60 1340 -60 {}
C {lab_pin.sym} 1340 -60 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 1500 -270 1500 -300 {}
N 1460 -240 1430 -240 {}
C {lab_pin.sym} 1430 -240 0 0 {name=l33 sig_type=std_logic lab=NC}
N 1460 -60 1430 -60 {}
C {lab_pin.sym} 1430 -60 0 0 {name=l34 sig_type=std_logic lab=NG}
N 1500 -210 1500 -150 {}
N 1500 -150 1500 -90 {}
N 1500 -30 1500 20 {}
N 1500 -240 1540 -240 {}
C {lab_pin.sym} 1540 -240 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 1500 -60 1540 -60 {}
C {lab_pin.sym} 1540 -60 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 1700 -270 1700 -300 {}
N 1660 -240 1630 -240 {}
C {lab_pin.sym} 1630 -240 0 0 {name=l37 sig_type=std_logic lab=NC}
N 1660 -60 1630 -60 {}
C {lab_pin.sym} 1630 -60 0 0 {name=l38 sig_type=std_logic lab=NG}
N 1700 -210 1700 -150 {}
N 1700 -150 1700 -90 {}
N 1700 -30 1700 20 {}
N 1700 -240 1740 -240 {}
C {lab_pin.sym} 1740 -240 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 1700 -60 1740 -60 {}
C {lab_pin.sym} 1740 -60 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 300 -300 500 -300 {}
N 300 -150 500 -150 {}
N 300 20 500 20 {}
N 500 -300 700 -300 {}
N 500 -150 700 -150 {}
N 500 20 700 20 {}
N 700 -300 900 -300 {}
N 700 -150 900 -150 {}
N 700 20 900 20 {}
N 900 -300 1100 -300 {}
N 900 -150 1100 -150 {}
N 900 20 1100 20 {}
N 1100 -300 1300 -300 {}
N 1100 -150 1300 -150 {}
N 1100 20 1300 20 {}
N 1300 -300 1500 -300 {}
N 1300 -150 1500 -150 {}
N 1300 20 1500 20 {}
N 1500 -300 1700 -300 {}
N 1500 -150 1700 -150 {}
N 1500 20 1700 20 {}
N 1700 -150 1760 -150 {}
C {lab_pin.sym} 1760 -150 0 1 {name=l41 sig_type=std_logic lab=NB}
T {eight separate units each, so that
every unit draws its own mismatch} 600 60 0 0 0.2 0.2 {}
T {57 kOhm: 220 squares of rppd
at 260 Ohm/sq, ends 70 Ohm} 340 150 0 0 0.2 0.2 {}
N 300 20 300 70 {}
N 300 130 300 280 {}
N 300 50 260 50 {}
C {lab_pin.sym} 260 50 0 0 {name=l42 sig_type=std_logic lab=RS}
T {VBN feed:
1:1 copy of MPB} 2230 -600 0 0 0.2 0.2 {}
T {cascode:
same as MPCA} 2230 -460 0 0 0.2 0.2 {}
T {VBN diode: W=2u L=4u,
the OTA tail mirrors it 4x} 2130 0 0 0 0.2 0.2 {}
N 2100 -590 2100 -680 {}
N 2100 -530 2100 -450 {}
N 2100 -390 2100 -250 {}
N 2100 -250 2100 -90 {}
N 2100 -30 2100 280 {}
N 2140 -60 2160 -60 {}
N 2160 -60 2160 -120 {}
N 2160 -120 2100 -120 {}
N 2060 -560 2020 -560 {}
C {lab_pin.sym} 2020 -560 0 0 {name=l43 sig_type=std_logic lab=VBP}
N 2060 -420 2020 -420 {}
C {lab_pin.sym} 2020 -420 0 0 {name=l44 sig_type=std_logic lab=PC}
N 2100 -250 2260 -250 {}
N 2100 -490 2160 -490 {}
C {lab_pin.sym} 2160 -490 0 1 {name=l45 sig_type=std_logic lab=PN}
N 2100 -560 2160 -560 {}
C {lab_pin.sym} 2160 -560 0 1 {name=l46 sig_type=std_logic lab=VDD}
N 2100 -420 2160 -420 {}
C {lab_pin.sym} 2160 -420 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 2100 -60 2040 -60 {}
C {lab_pin.sym} 2040 -60 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {VRP diode: 100 nA, copied
by the pixel reset pull-up} 2630 -620 0 0 0.2 0.2 {}
T {VRP sink: W/L of MNB
over 9.4, long L} 2530 0 0 0 0.2 0.2 {}
N 2500 -590 2500 -680 {}
N 2500 -530 2500 -300 {}
N 2500 -300 2500 -90 {}
N 2500 -30 2500 280 {}
N 2460 -560 2440 -560 {}
N 2440 -560 2440 -500 {}
N 2440 -500 2500 -500 {}
N 2140 -60 2160 -60 {}
N 2160 -60 2460 -60 {}
N 2500 -300 2660 -300 {}
N 2500 -560 2560 -560 {}
C {lab_pin.sym} 2560 -560 0 1 {name=l49 sig_type=std_logic lab=VDD}
N 2500 -60 2560 -60 {}
C {lab_pin.sym} 2560 -60 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {weak pull-up: gate on VSTI and
L=200u keep it near 40 nA} 3030 -620 0 0 0.2 0.2 {}
T {sense: 0.4 of M1, several
times the pull-up current} 3030 -200 0 0 0.2 0.2 {}
T {start-up: pulls VBP down
only while SU is high} 3130 0 0 0 0.2 0.2 {}
N 2900 -590 2900 -680 {}
N 2900 -530 2900 -400 {}
N 2900 -400 2900 -270 {}
N 2900 -210 2900 280 {}
N 2900 -400 3040 -400 {}
N 3040 -400 3040 -60 {}
N 3040 -60 3060 -60 {}
N 3100 -30 3100 280 {}
N 3100 -90 3100 -130 {}
N 3100 -130 3140 -130 {}
C {lab_pin.sym} 3140 -130 0 1 {name=l51 sig_type=std_logic lab=VBP}
N 2860 -560 2820 -560 {}
C {lab_pin.sym} 2820 -560 0 0 {name=l52 sig_type=std_logic lab=VSTI}
N 2860 -240 2820 -240 {}
C {lab_pin.sym} 2820 -240 0 0 {name=l53 sig_type=std_logic lab=NG}
N 2900 -340 2860 -340 {}
C {lab_pin.sym} 2860 -340 0 0 {name=l54 sig_type=std_logic lab=SU}
N 2900 -560 2960 -560 {}
C {lab_pin.sym} 2960 -560 0 1 {name=l55 sig_type=std_logic lab=VDD}
N 2900 -240 2960 -240 {}
C {lab_pin.sym} 2960 -240 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 3100 -60 3160 -60 {}
C {lab_pin.sym} 3160 -60 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {VLIM diode on VSTI: 80 nA, copied
by the pixel limiter; four 1/8 um
fingers, so that VLIM slews onto 1 pF
of pixel gates in under 20 us at
power-up at the former current density} 3630 -620 0 0 0.2 0.2 {}
T {VLIM sink: four 0.5/41 um fingers,
sized from simulation for 80 nA} 3530 0 0 0 0.2 0.2 {}
N 3500 -590 3500 -720 {}
N 3500 -530 3500 -300 {}
N 3500 -300 3500 -90 {}
N 3500 -30 3500 280 {}
N 3460 -560 3440 -560 {}
N 3440 -560 3440 -500 {}
N 3440 -500 3500 -500 {}
N 3460 -60 3420 -60 {}
C {lab_pin.sym} 3420 -60 0 0 {name=l58 sig_type=std_logic lab=VBN}
N 3500 -300 3660 -300 {}
N 3500 -560 3560 -560 {}
C {lab_pin.sym} 3560 -560 0 1 {name=l59 sig_type=std_logic lab=VSTI}
N 3500 -60 3560 -60 {}
C {lab_pin.sym} 3560 -60 0 1 {name=l60 sig_type=std_logic lab=VSS}
N -420 -680 0 -680 {}
N 0 -680 300 -680 {}
N 300 -680 2100 -680 {}
N 2100 -680 2500 -680 {}
N 2500 -680 2900 -680 {}
N -420 -720 3500 -720 {}
N -420 280 0 280 {}
N 0 280 300 280 {}
N 300 280 2100 280 {}
N 2100 280 2500 280 {}
N 2500 280 2900 280 {}
N 2900 280 3100 280 {}
N 3100 280 3500 280 {}
