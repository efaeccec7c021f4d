v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} -400 -600 0 1 {name=lp1 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSTI}
C {lab_pin.sym} -400 -560 0 1 {name=lp2 sig_type=std_logic lab=VSTI}
C {iopin.sym} -400 -540 0 0 {name=p9 lab=VDDD}
C {lab_pin.sym} -400 -540 0 1 {name=lp9 sig_type=std_logic lab=VDDD}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=VSS}
C {lab_pin.sym} -400 -520 0 1 {name=lp3 sig_type=std_logic lab=VSS}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=PD}
C {lab_pin.sym} -400 -480 0 1 {name=lp4 sig_type=std_logic lab=PD}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=COL}
C {lab_pin.sym} -400 -440 0 1 {name=lp5 sig_type=std_logic lab=COL}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=RSEL_N}
C {lab_pin.sym} -400 -400 0 1 {name=lp6 sig_type=std_logic lab=RSEL_N}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=VLIM}
C {lab_pin.sym} -400 -360 0 1 {name=lp7 sig_type=std_logic lab=VLIM}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=VRP}
C {lab_pin.sym} -400 -320 0 1 {name=lp8 sig_type=std_logic lab=VRP}
C {opin.sym} -400 -280 0 0 {name=p10 lab=RST}
C {lab_pin.sym} -400 -280 0 1 {name=lp10 sig_type=std_logic lab=RST}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MLIM l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {limiter: 2:1 copy of the VLIM leg, about 40 nA; less current cuts the crowbar at fast but slows the trip at slow} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MBYP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bypass: opened by B, carries the output edge} 460 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=MP1 l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long L trims the crowbar window, short enough for VSTI 1.5 V} 860 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -400 0 0 {name=MN1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input: sets the trip against the limiter} 1260 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP3A l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak pull-up, a few nA, keeps B's trip low; upper half of 0.3/16 um, split so that it fits the pitch} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MN3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum size to keep A light} 460 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MNR l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reset pull-down, minimum width because its gate loads A, still beats the 100 nA pull-up} 860 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=MPR l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up: 1:1 copy of the VRP leg, 100 nA sets the release} 1260 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MRS l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset switch, narrow for low drain leakage, gate idles at VDD} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MSF l=0.75u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower, well on its own source; W/L of 0.4 raises VSG so COL clears the select drop, minimum width for the least gate area, because a read's kick into PD scales with it} 460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MSEL l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {row select, wide for a small drop with its well at VDD} 860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=MOP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset output on VDDD: off while RST_N idles at VDD} 1260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=MON l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum size, about 1.5 fF on RST_N with MOP} 1260 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 170 0 0 {name=l49 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1180 200 0 0 {name=l50 sig_type=std_logic lab=B}
C {lab_pin.sym} 1220 230 0 0 {name=l51 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1220 200 0 0 {name=l52 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1220 470 0 0 {name=l53 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1180 500 0 0 {name=l54 sig_type=std_logic lab=B}
C {lab_pin.sym} 1220 530 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 500 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 -400 0 0 {name=C1 model=cap_cmim w=6.7u l=6.7u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1600 -100 0 0 {name=C2 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
T {13 fF on RST_N: with the 100 nA pull-up it holds the reset switch on long enough to finish the reset} 1640 -120 0 0 0.2 0.2 {}
T {67 fF MIM holds 300,000 e- over 0.8 V on its own} 1640 -420 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=VSTI}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=VLIM}
C {lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=VT}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=VSTI}
C {lab_pin.sym} 420 -430 0 0 {name=l5 sig_type=std_logic lab=VSTI}
C {lab_pin.sym} 380 -400 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 420 -370 0 0 {name=l7 sig_type=std_logic lab=VT}
C {lab_pin.sym} 420 -400 0 0 {name=l8 sig_type=std_logic lab=VSTI}
C {lab_pin.sym} 820 -430 0 0 {name=l9 sig_type=std_logic lab=VT}
C {lab_pin.sym} 780 -400 0 0 {name=l10 sig_type=std_logic lab=PD}
C {lab_pin.sym} 820 -370 0 0 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 -400 0 0 {name=l12 sig_type=std_logic lab=VSTI}
C {lab_pin.sym} 1220 -430 0 0 {name=l13 sig_type=std_logic lab=A}
C {lab_pin.sym} 1180 -400 0 0 {name=l14 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 -370 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -400 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -130 0 0 {name=l17 sig_type=std_logic lab=VSTI}
C {lab_pin.sym} -20 -100 0 0 {name=l18 sig_type=std_logic lab=VLIM}
C {lab_pin.sym} 20 -70 0 0 {name=l19 sig_type=std_logic lab=B_PULLUP}
C {lab_pin.sym} 20 -100 0 0 {name=l20 sig_type=std_logic lab=VSTI}
C {lab_pin.sym} 420 -130 0 0 {name=l21 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 -100 0 0 {name=l22 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 -70 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -100 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -130 0 0 {name=l25 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 780 -100 0 0 {name=l26 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 -70 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -100 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -130 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l30 sig_type=std_logic lab=VRP}
C {lab_pin.sym} 1220 -70 0 0 {name=l31 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 1220 -100 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 170 0 0 {name=l33 sig_type=std_logic lab=VSTI}
C {lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=VSTI}
C {lab_pin.sym} 420 170 0 0 {name=l37 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 380 200 0 0 {name=l38 sig_type=std_logic lab=PD}
C {lab_pin.sym} 420 230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l40 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 820 170 0 0 {name=l41 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 780 200 0 0 {name=l42 sig_type=std_logic lab=RSEL_N}
C {lab_pin.sym} 820 230 0 0 {name=l43 sig_type=std_logic lab=COL}
C {lab_pin.sym} 820 200 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 -430 0 0 {name=l45 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1600 -370 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 -130 0 0 {name=l47 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 1600 -70 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MP3B l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {lower half of the pull-up, in series with MP3A} 60 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 470 0 0 {name=l57 sig_type=std_logic lab=B_PULLUP}
C {lab_pin.sym} -20 500 0 0 {name=l58 sig_type=std_logic lab=VLIM}
C {lab_pin.sym} 20 530 0 0 {name=l59 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 500 0 0 {name=l60 sig_type=std_logic lab=VSTI}
