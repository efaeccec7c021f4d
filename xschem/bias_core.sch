v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSTI}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {opin.sym} -400 120 0 0 {name=p4 lab=VBP}
C {opin.sym} -400 160 0 0 {name=p5 lab=VBN}
C {opin.sym} -400 200 0 0 {name=p6 lab=VLIM}
C {opin.sym} -400 240 0 0 {name=p7 lab=VRP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPA l=8u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=PA}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=VDD}
T {mirror: 1:1 with MPB, long L, IC near 1 for a low saturation voltage} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPB l=8u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 620 0 0 0 {name=l15 lab=VDD}
T {VBP diode: the column load is a 1:1 copy of this device} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPCA l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l16 lab=PA}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=PC}
C {lab_pin.sym} 20 230 0 0 {name=l18 lab=NC}
C {lab_pin.sym} 20 200 0 0 {name=l19 lab=VDD}
T {pMOS cascode: matches MPCB so MPA sees the VSG of MPB} 50 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MPCB l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l20 lab=VBP}
C {lab_pin.sym} 580 200 0 0 {name=l21 lab=PC}
C {lab_pin.sym} 620 230 0 0 {name=l22 lab=PC}
C {lab_pin.sym} 620 200 0 0 {name=l23 lab=VDD}
T {cascode diode: sets PC one VSG below VBP} 650 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNCA l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l24 lab=NC}
C {lab_pin.sym} -20 400 0 0 {name=l25 lab=NC}
C {lab_pin.sym} 20 430 0 0 {name=l26 lab=NG}
C {lab_pin.sym} 20 400 0 0 {name=l27 lab=VSS}
T {nMOS cascode diode} 50 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MNCB l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l28 lab=PC}
C {lab_pin.sym} 580 400 0 0 {name=l29 lab=NC}
C {lab_pin.sym} 620 430 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 620 400 0 0 {name=l31 lab=VSS}
T {8x MNCA: holds M2 drain near the M1 drain voltage} 650 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M1 l=1u w=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l32 lab=NG}
C {lab_pin.sym} -20 600 0 0 {name=l33 lab=NG}
C {lab_pin.sym} 20 630 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l35 lab=VSS}
T {pair unit: W/L 50 keeps IC below 0.1 at 1.25 uA, body on VSS} 50 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=M2 l=1u w=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l36 lab=NB}
C {lab_pin.sym} 580 600 0 0 {name=l37 lab=NG}
C {lab_pin.sym} 620 630 0 0 {name=l38 lab=RS}
C {lab_pin.sym} 620 600 0 0 {name=l39 lab=VSS}
T {K = 8 units of M1, body on VSS so I = Vt ln(8) / R} 650 580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 800 0 0 {name=R1 w=1u l=220u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 770 0 0 {name=l40 lab=RS}
C {lab_pin.sym} 620 830 0 0 {name=l41 lab=VSS}
T {57 kOhm: 220 squares of rppd at 260 Ohm/sq, ends 70 Ohm} 650 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPN l=8u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l43 lab=VBP}
C {lab_pin.sym} 1220 30 0 0 {name=l44 lab=PN}
C {lab_pin.sym} 1220 0 0 0 {name=l45 lab=VDD}
T {VBN feed: 1:1 copy of MPB} 1250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MPCN l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l46 lab=PN}
C {lab_pin.sym} 1180 200 0 0 {name=l47 lab=PC}
C {lab_pin.sym} 1220 230 0 0 {name=l48 lab=VBN}
C {lab_pin.sym} 1220 200 0 0 {name=l49 lab=VDD}
T {cascode: same as MPCA} 1250 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MNB l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l50 lab=VBN}
C {lab_pin.sym} 1180 600 0 0 {name=l51 lab=VBN}
C {lab_pin.sym} 1220 630 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l53 lab=VSS}
T {VBN diode: W=2u L=4u, the OTA tail mirrors it 4x} 1250 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MRP l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l55 lab=VRP}
C {lab_pin.sym} 1820 30 0 0 {name=l56 lab=VRP}
C {lab_pin.sym} 1820 0 0 0 {name=l57 lab=VDD}
T {VRP diode: 100 nA, copied by the pixel reset pull-up} 1850 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=MNR l=19u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l58 lab=VRP}
C {lab_pin.sym} 1780 600 0 0 {name=l59 lab=VBN}
C {lab_pin.sym} 1820 630 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 1820 600 0 0 {name=l61 lab=VSS}
T {VRP sink: W/L of MNB over 9.4, long L} 1850 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MLIM l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l62 lab=VSTI}
C {lab_pin.sym} 2380 0 0 0 {name=l63 lab=VLIM}
C {lab_pin.sym} 2420 30 0 0 {name=l64 lab=VLIM}
C {lab_pin.sym} 2420 0 0 0 {name=l65 lab=VSTI}
T {VLIM diode on VSTI: 20 nA, copied by the pixel limiter} 2450 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=MNL l=41u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l66 lab=VLIM}
C {lab_pin.sym} 2380 600 0 0 {name=l67 lab=VBN}
C {lab_pin.sym} 2420 630 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 2420 600 0 0 {name=l69 lab=VSS}
T {VLIM sink: long L, sized from simulation for 20 nA} 2450 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=MS2 l=200u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l71 lab=VSTI}
C {lab_pin.sym} 3020 30 0 0 {name=l72 lab=SU}
C {lab_pin.sym} 3020 0 0 0 {name=l73 lab=VDD}
T {weak pull-up: gate on VSTI and L=200u keep it near 40 nA} 3050 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 400 0 0 {name=MS3 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l74 lab=SU}
C {lab_pin.sym} 2980 400 0 0 {name=l75 lab=NG}
C {lab_pin.sym} 3020 430 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 3020 400 0 0 {name=l77 lab=VSS}
T {sense: 0.4 of M1, several times the pull-up current} 3050 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 700 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 670 0 0 {name=l78 lab=VBP}
C {lab_pin.sym} 2980 700 0 0 {name=l79 lab=SU}
C {lab_pin.sym} 3020 730 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 3020 700 0 0 {name=l81 lab=VSS}
T {start-up: pulls VBP down only while SU is high} 3050 680 0 0 0.2 0.2 {}
T {eight separate units each, so that every unit draws its own mismatch} 200 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1400 0 0 {name=MNCB_2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l201 lab=PC}
C {lab_pin.sym} 180 1400 0 0 {name=l202 lab=NC}
C {lab_pin.sym} 220 1430 0 0 {name=l203 lab=NB}
C {lab_pin.sym} 220 1400 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1400 0 0 {name=MNCB_3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l205 lab=PC}
C {lab_pin.sym} 380 1400 0 0 {name=l206 lab=NC}
C {lab_pin.sym} 420 1430 0 0 {name=l207 lab=NB}
C {lab_pin.sym} 420 1400 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MNCB_4 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l209 lab=PC}
C {lab_pin.sym} 580 1400 0 0 {name=l210 lab=NC}
C {lab_pin.sym} 620 1430 0 0 {name=l211 lab=NB}
C {lab_pin.sym} 620 1400 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1400 0 0 {name=MNCB_5 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l213 lab=PC}
C {lab_pin.sym} 780 1400 0 0 {name=l214 lab=NC}
C {lab_pin.sym} 820 1430 0 0 {name=l215 lab=NB}
C {lab_pin.sym} 820 1400 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1400 0 0 {name=MNCB_6 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l217 lab=PC}
C {lab_pin.sym} 980 1400 0 0 {name=l218 lab=NC}
C {lab_pin.sym} 1020 1430 0 0 {name=l219 lab=NB}
C {lab_pin.sym} 1020 1400 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1400 0 0 {name=MNCB_7 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l221 lab=PC}
C {lab_pin.sym} 1180 1400 0 0 {name=l222 lab=NC}
C {lab_pin.sym} 1220 1430 0 0 {name=l223 lab=NB}
C {lab_pin.sym} 1220 1400 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1400 0 0 {name=MNCB_8 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=l225 lab=PC}
C {lab_pin.sym} 1380 1400 0 0 {name=l226 lab=NC}
C {lab_pin.sym} 1420 1430 0 0 {name=l227 lab=NB}
C {lab_pin.sym} 1420 1400 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1700 0 0 {name=M2_2 l=1u w=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1670 0 0 {name=l229 lab=NB}
C {lab_pin.sym} 180 1700 0 0 {name=l230 lab=NG}
C {lab_pin.sym} 220 1730 0 0 {name=l231 lab=RS}
C {lab_pin.sym} 220 1700 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1700 0 0 {name=M2_3 l=1u w=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1670 0 0 {name=l233 lab=NB}
C {lab_pin.sym} 380 1700 0 0 {name=l234 lab=NG}
C {lab_pin.sym} 420 1730 0 0 {name=l235 lab=RS}
C {lab_pin.sym} 420 1700 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1700 0 0 {name=M2_4 l=1u w=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1670 0 0 {name=l237 lab=NB}
C {lab_pin.sym} 580 1700 0 0 {name=l238 lab=NG}
C {lab_pin.sym} 620 1730 0 0 {name=l239 lab=RS}
C {lab_pin.sym} 620 1700 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1700 0 0 {name=M2_5 l=1u w=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1670 0 0 {name=l241 lab=NB}
C {lab_pin.sym} 780 1700 0 0 {name=l242 lab=NG}
C {lab_pin.sym} 820 1730 0 0 {name=l243 lab=RS}
C {lab_pin.sym} 820 1700 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1700 0 0 {name=M2_6 l=1u w=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1670 0 0 {name=l245 lab=NB}
C {lab_pin.sym} 980 1700 0 0 {name=l246 lab=NG}
C {lab_pin.sym} 1020 1730 0 0 {name=l247 lab=RS}
C {lab_pin.sym} 1020 1700 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1700 0 0 {name=M2_7 l=1u w=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 0 {name=l249 lab=NB}
C {lab_pin.sym} 1180 1700 0 0 {name=l250 lab=NG}
C {lab_pin.sym} 1220 1730 0 0 {name=l251 lab=RS}
C {lab_pin.sym} 1220 1700 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1700 0 0 {name=M2_8 l=1u w=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 0 {name=l253 lab=NB}
C {lab_pin.sym} 1380 1700 0 0 {name=l254 lab=NG}
C {lab_pin.sym} 1420 1730 0 0 {name=l255 lab=RS}
C {lab_pin.sym} 1420 1700 0 0 {name=l256 lab=VSS}
