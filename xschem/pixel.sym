v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
L 4 -40 -120 -40 -100 {}
T {VDD} -48 -96 0 0 0.2 0.2 {}
L 4 0 -120 0 -100 {}
T {VSTI} -8 -96 0 0 0.2 0.2 {}
L 4 40 -120 40 -100 {}
T {VDDD} 32 -96 0 0 0.2 0.2 {}
L 4 0 100 0 120 {}
T {VSS} -8 84 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
T {PD} -95 -66 0 0 0.2 0.2 {}
L 4 100 -20 120 -20 {}
T {COL} 95 -26 0 1 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
T {RSEL_N} -95 -26 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {VLIM} -95 14 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {VRP} -95 54 0 0 0.2 0.2 {}
L 4 100 20 120 20 {}
T {RST} 95 14 0 1 0.2 0.2 {}
L 4 -100 100 -100 120 {}
L 4 -90 100 -90 120 {}
L 4 -80 100 -80 120 {}
L 4 -70 100 -70 120 {}
L 4 -60 100 -60 120 {}
L 4 -50 100 -50 120 {}
L 4 -40 100 -40 120 {}
L 4 -30 100 -30 120 {}
L 4 -20 100 -20 120 {}
L 4 -10 100 -10 120 {}
L 4 10 100 10 120 {}
L 4 20 100 20 120 {}
L 4 30 100 30 120 {}
L 4 40 100 40 120 {}
L 4 50 100 50 120 {}
T {TRK0..14} -60 84 0 0 0.15 0.15 {}
B 5 -42.5 -122.5 -37.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=VSTI dir=inout}
B 5 37.5 -122.5 42.5 -117.5 {name=VDDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=PD dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=COL dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=RSEL_N dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=VLIM dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=VRP dir=in}
B 5 117.5 17.5 122.5 22.5 {name=RST dir=out}
B 5 -102.5 117.5 -97.5 122.5 {name=TRK0 dir=inout}
B 5 -92.5 117.5 -87.5 122.5 {name=TRK1 dir=inout}
B 5 -82.5 117.5 -77.5 122.5 {name=TRK2 dir=inout}
B 5 -72.5 117.5 -67.5 122.5 {name=TRK3 dir=inout}
B 5 -62.5 117.5 -57.5 122.5 {name=TRK4 dir=inout}
B 5 -52.5 117.5 -47.5 122.5 {name=TRK5 dir=inout}
B 5 -42.5 117.5 -37.5 122.5 {name=TRK6 dir=inout}
B 5 -32.5 117.5 -27.5 122.5 {name=TRK7 dir=inout}
B 5 -22.5 117.5 -17.5 122.5 {name=TRK8 dir=inout}
B 5 -12.5 117.5 -7.5 122.5 {name=TRK9 dir=inout}
B 5 7.5 117.5 12.5 122.5 {name=TRK10 dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=TRK11 dir=inout}
B 5 27.5 117.5 32.5 122.5 {name=TRK12 dir=inout}
B 5 37.5 117.5 42.5 122.5 {name=TRK13 dir=inout}
B 5 47.5 117.5 52.5 122.5 {name=TRK14 dir=inout}
T {@symname} -100 125 0 0 0.25 0.25 {}
T {@name} -100 105 0 0 0.2 0.2 {}
