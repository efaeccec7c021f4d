v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 0 -100 0 -80 {}
T {VDD} -8 -76 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
T {VSS} -8 64 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {IN} -75 -46 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {HOLD} 75 -6 0 1 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {SH} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {SH_N} -75 34 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=HOLD dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=SH dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=SH_N dir=in}
T {@symname} -80 105 0 0 0.25 0.25 {}
T {@name} -80 85 0 0 0.2 0.2 {}
