v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 0 -80 0 -60 {}
T {VDD} -8 -56 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
T {VSS} -8 44 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {IN} -75 -26 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {OUT} 75 -6 0 1 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {VBN} -75 14 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=VBN dir=in}
T {@symname} -80 85 0 0 0.25 0.25 {}
T {@name} -80 65 0 0 0.2 0.2 {}
