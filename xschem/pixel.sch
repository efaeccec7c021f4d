v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -640 -640 0 1 {name=p1 lab=VDD}
C {iopin.sym} -640 -600 0 1 {name=p2 lab=VSTI}
C {iopin.sym} -640 -680 0 1 {name=p3 lab=VDDD}
C {iopin.sym} -640 120 0 1 {name=p4 lab=VSS}
C {iopin.sym} -640 -300 0 1 {name=p5 lab=PD}
C {iopin.sym} 2700 -230 0 0 {name=p6 lab=COL}
C {ipin.sym} -640 -120 0 0 {name=p7 lab=RSEL_N}
C {ipin.sym} -640 -470 0 0 {name=p8 lab=VLIM}
C {ipin.sym} -640 -200 0 0 {name=p9 lab=VRP}
C {opin.sym} 2700 -330 0 0 {name=p10 lab=RST}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -480 0 0 {name=MLIM l=5u w=2.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -480 0 0 {name=MBYP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -330 0 0 {name=MP1 l=2.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -170 0 0 {name=MN1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -480 0 0 {name=MP3A l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -170 0 0 {name=MN3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -170 0 0 {name=MNR l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -480 0 0 {name=MPR l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -240 -480 0 1 {name=MRS l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 0 0 0 {name=MSF l=0.75u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -140 2 1 {name=MSEL l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 -480 0 0 {name=MOP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 -170 0 0 {name=MON l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -260 -20 0 0 {name=C1 model=cap_cmim w=6.7u l=6.7u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -360 0 0 {name=MP3B l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset switch, narrow for low drain
leakage, gate idles at VDD} -560 -560 0 0 0.2 0.2 {}
T {67 fF MIM holds 300,000 e-
over 0.8 V on its own} -190 -10 0 0 0.2 0.2 {}
N -260 -510 -260 -600 {}
N -260 -450 -260 -300 {}
N -260 -300 -260 -50 {}
N -260 10 -260 120 {}
N -640 -300 -260 -300 {}
N -260 -480 -320 -480 {}
C {lab_pin.sym} -320 -480 0 0 {name=l1 sig_type=std_logic lab=VSTI}
N -220 -480 -180 -480 {}
C {lab_pin.sym} -180 -480 0 1 {name=l2 sig_type=std_logic lab=RST_N}
T {limiter: 2:1 copy of the VLIM leg,
about 40 nA; less current cuts the
crowbar at fast but slows the trip at slow} 120 -592 0 0 0.2 0.2 {}
T {bypass: opened by B,
carries the output edge} 520 -560 0 0 0.2 0.2 {}
T {long L trims the crowbar
window, short enough for
VSTI 1.5 V} 220 -360 0 0 0.2 0.2 {}
T {input: sets the trip
against the limiter} 220 -170 0 0 0.2 0.2 {}
N 100 -510 100 -600 {}
N 400 -510 400 -600 {}
N 100 -450 100 -410 {}
N 100 -410 400 -410 {}
N 400 -410 400 -450 {}
N 100 -410 100 -360 {}
N 100 -300 100 -250 {}
N 100 -250 100 -200 {}
N 100 -140 100 120 {}
N 60 -330 60 -250 {}
N 60 -250 60 -170 {}
N -260 -300 60 -300 {}
N 60 -480 20 -480 {}
C {lab_pin.sym} 20 -480 0 0 {name=l3 sig_type=std_logic lab=VLIM}
N -640 -470 -560 -470 {}
C {lab_pin.sym} -560 -470 0 1 {name=l4 sig_type=std_logic lab=VLIM}
N 100 -480 160 -480 {}
C {lab_pin.sym} 160 -480 0 1 {name=l5 sig_type=std_logic lab=VSTI}
N 400 -480 460 -480 {}
C {lab_pin.sym} 460 -480 0 1 {name=l6 sig_type=std_logic lab=VSTI}
N 100 -330 160 -330 {}
C {lab_pin.sym} 160 -330 0 1 {name=l7 sig_type=std_logic lab=VSTI}
N 100 -170 160 -170 {}
C {lab_pin.sym} 160 -170 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 360 -480 320 -480 {}
C {lab_pin.sym} 320 -480 0 0 {name=l9 sig_type=std_logic lab=B}
T {weak pull-up, a few nA, keeps B's trip low;
upper half of 0.3/16 um, split so that
it fits the pitch} 820 -560 0 0 0.2 0.2 {}
T {lower half of the pull-up,
in series with MP3A} 820 -380 0 0 0.2 0.2 {}
T {minimum size to keep A light} 820 -170 0 0 0.2 0.2 {}
N 700 -510 700 -600 {}
N 700 -450 700 -390 {}
N 700 -330 700 -250 {}
N 700 -250 700 -200 {}
N 700 -140 700 120 {}
N 660 -480 640 -480 {}
N 640 -480 640 -420 {}
N 640 -420 640 -360 {}
N 640 -360 660 -360 {}
N 640 -420 600 -420 {}
C {lab_pin.sym} 600 -420 0 0 {name=l10 sig_type=std_logic lab=VLIM}
N 100 -250 560 -250 {}
N 560 -250 560 -170 {}
N 560 -170 660 -170 {}
N 560 -250 560 -290 {}
C {lab_pin.sym} 560 -290 0 1 {name=l11 sig_type=std_logic lab=A}
N 700 -480 760 -480 {}
C {lab_pin.sym} 760 -480 0 1 {name=l12 sig_type=std_logic lab=VSTI}
N 700 -360 760 -360 {}
C {lab_pin.sym} 760 -360 0 1 {name=l13 sig_type=std_logic lab=VSTI}
N 700 -170 760 -170 {}
C {lab_pin.sym} 760 -170 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 700 -250 760 -250 {}
C {lab_pin.sym} 760 -250 0 1 {name=l15 sig_type=std_logic lab=B}
T {timer pull-up: 4x the VRP leg,
with DLY's load it sets the hold} 1240 -620 0 0 0.2 0.2 {}
T {timer pull-down into B, minimum
width because its gate loads A;
conducts only once B has fallen} 1240 -100 0 0 0.2 0.2 {}
N 1200 -510 1200 -640 {}
N 1200 -450 1200 -330 {}
N 1200 -330 1200 -200 {}
N 1200 -140 1260 -140 {}
C {lab_pin.sym} 1260 -140 0 1 {name=l32 sig_type=std_logic lab=B}
N 1160 -480 1120 -480 {}
C {lab_pin.sym} 1120 -480 0 0 {name=l16 sig_type=std_logic lab=VRP}
N 1160 -170 1120 -170 {}
C {lab_pin.sym} 1120 -170 0 0 {name=l17 sig_type=std_logic lab=A}
N 1200 -480 1260 -480 {}
C {lab_pin.sym} 1260 -480 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 1200 -170 1260 -170 {}
C {lab_pin.sym} 1260 -170 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 1200 -380 1260 -380 {}
C {lab_pin.sym} 1260 -380 0 1 {name=l20 sig_type=std_logic lab=DLY}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -480 0 0 {name=MPI l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1500 -510 1500 -640 {}
N 1200 -640 1500 -640 {}
N 1500 -480 1540 -480 {}
C {lab_pin.sym} 1540 -480 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 1460 -480 1420 -480 {}
C {lab_pin.sym} 1420 -480 0 0 {name=l34 sig_type=std_logic lab=DLY}
N 1500 -450 1500 -200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -170 0 0 {name=MNI l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1500 -140 1500 120 {}
N 1500 -170 1540 -170 {}
C {lab_pin.sym} 1540 -170 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 1460 -170 1420 -170 {}
C {lab_pin.sym} 1420 -170 0 0 {name=l36 sig_type=std_logic lab=DLY}
N 1500 -330 1560 -330 {}
C {lab_pin.sym} 1560 -330 0 1 {name=l37 sig_type=std_logic lab=RSTG}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -480 0 0 {name=MPG l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1800 -510 1800 -640 {}
N 1500 -640 1800 -640 {}
N 1800 -480 1840 -480 {}
C {lab_pin.sym} 1840 -480 0 1 {name=l38 sig_type=std_logic lab=VDD}
N 1760 -480 1720 -480 {}
C {lab_pin.sym} 1720 -480 0 0 {name=l39 sig_type=std_logic lab=RSTG}
N 1800 -450 1800 -200 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -170 0 0 {name=MNG l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1800 -140 1800 120 {}
N 1800 -170 1840 -170 {}
C {lab_pin.sym} 1840 -170 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 1760 -170 1720 -170 {}
C {lab_pin.sym} 1720 -170 0 0 {name=l41 sig_type=std_logic lab=RSTG}
N 1800 -330 1860 -330 {}
C {lab_pin.sym} 1860 -330 0 1 {name=l42 sig_type=std_logic lab=RST_N}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -40 0 0 {name=MCF l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1660 -70 1700 -70 {}
N 1660 -10 1700 -10 {}
N 1700 -70 1700 -10 {}
C {lab_pin.sym} 1700 -40 0 1 {name=l43 sig_type=std_logic lab=RST_N}
N 1660 -40 1680 -40 {}
C {lab_pin.sym} 1680 -40 0 1 {name=l44 sig_type=std_logic lab=VDD}
N 1620 -40 1580 -40 {}
C {lab_pin.sym} 1580 -40 0 0 {name=l45 sig_type=std_logic lab=DLY}
T {reset gate driver: DLY to RSTG to
RST_N, so the switch sees 0 V through
the hold and a sharp edge at the release} 1400 -760 0 0 0.2 0.2 {}
T {weak pull-up: low threshold
and little crowbar} 1360 -560 0 0 0.2 0.2 {}
T {RST_N's edges kicked back
into DLY, so a short A still
sets the whole hold} 1560 40 0 0 0.2 0.2 {}
T {reset output on VDDD: off while
B idles at VSTI, above VDDD} 2120 -560 0 0 0.2 0.2 {}
T {minimum size, a light load on B} 2120 -170 0 0 0.2 0.2 {}
N 2000 -510 2000 -680 {}
N 2000 -450 2000 -330 {}
N 2000 -330 2000 -200 {}
N 2000 -140 2000 120 {}
N 1960 -480 1960 -330 {}
N 1960 -330 1960 -170 {}
N 1960 -330 1900 -330 {}
C {lab_pin.sym} 1900 -330 0 0 {name=l21 sig_type=std_logic lab=B}
N 2000 -480 2060 -480 {}
C {lab_pin.sym} 2060 -480 0 1 {name=l22 sig_type=std_logic lab=VDDD}
N 2000 -170 2060 -170 {}
C {lab_pin.sym} 2060 -170 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 2000 -330 2700 -330 {}
T {row select, wide for a small
drop with its well at VDD} 2520 -150 0 0 0.2 0.2 {}
T {follower, well on its own source; W/L of 0.4
raises VSG so COL clears the select drop,
minimum width for the least gate area,
because a read's kick into PD scales with it} 2520 0 0 0 0.2 0.2 {}
N 2400 -110 2400 -30 {}
N 2400 30 2400 120 {}
N 2400 -170 2400 -230 {}
N 2400 -230 2700 -230 {}
N 2400 0 2440 0 {}
N 2440 0 2440 -70 {}
N 2440 -70 2400 -70 {}
N 2400 -140 2460 -140 {}
C {lab_pin.sym} 2460 -140 0 1 {name=l24 sig_type=std_logic lab=VDD}
N 2360 0 2320 0 {}
C {lab_pin.sym} 2320 0 0 0 {name=l25 sig_type=std_logic lab=PD}
N 2360 -140 2320 -140 {}
C {lab_pin.sym} 2320 -140 0 0 {name=l26 sig_type=std_logic lab=RSEL_N}
N 2440 -70 2480 -70 {}
C {lab_pin.sym} 2480 -70 0 1 {name=l27 sig_type=std_logic lab=SRC}
N -640 -680 2000 -680 {}
N -640 -640 1200 -640 {}
N -640 -600 -260 -600 {}
N -260 -600 100 -600 {}
N 100 -600 400 -600 {}
N 400 -600 700 -600 {}
N -640 120 -260 120 {}
N -260 120 100 120 {}
N 100 120 700 120 {}
N 700 120 1200 120 {}
N 1200 120 2000 120 {}
N 2000 120 2400 120 {}
C {lab_pin.sym} -560 -200 0 1 {name=l28 sig_type=std_logic lab=VRP}
N -640 -200 -560 -200 {}
C {lab_pin.sym} -560 -120 0 1 {name=l29 sig_type=std_logic lab=RSEL_N}
N -640 -120 -560 -120 {}
C {lab_pin.sym} 100 -450 0 1 {name=l30 sig_type=std_logic lab=VT}
C {lab_pin.sym} 700 -450 0 1 {name=l31 sig_type=std_logic lab=B_PULLUP}
C {iopin.sym} 2700 -130 0 0 {name=p11 lab=TRK0}
C {iopin.sym} 2700 -90 0 0 {name=p12 lab=TRK1}
C {iopin.sym} 2700 -50 0 0 {name=p13 lab=TRK2}
C {iopin.sym} 2700 -10 0 0 {name=p14 lab=TRK3}
C {iopin.sym} 2700 30 0 0 {name=p15 lab=TRK4}
C {iopin.sym} 2700 70 0 0 {name=p16 lab=TRK5}
C {iopin.sym} 2700 110 0 0 {name=p17 lab=TRK6}
C {iopin.sym} 2700 150 0 0 {name=p18 lab=TRK7}
C {iopin.sym} 2700 190 0 0 {name=p19 lab=TRK8}
C {iopin.sym} 2700 230 0 0 {name=p20 lab=TRK9}
C {iopin.sym} 2700 270 0 0 {name=p21 lab=TRK10}
C {iopin.sym} 2700 310 0 0 {name=p22 lab=TRK11}
C {iopin.sym} 2700 350 0 0 {name=p23 lab=TRK12}
C {iopin.sym} 2700 390 0 0 {name=p24 lab=TRK13}
C {iopin.sym} 2700 430 0 0 {name=p25 lab=TRK14}
