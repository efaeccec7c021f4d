v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -20 -120 -20 -100 {}
T {VDD} -28 -96 0 0 0.2 0.2 {}
L 4 20 -120 20 -100 {}
T {VSTI} 12 -96 0 0 0.2 0.2 {}
L 4 0 100 0 120 {}
T {VSS} -8 84 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {VBP} 75 -66 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {VBN} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {VLIM} 75 14 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {VRP} 75 54 0 1 0.2 0.2 {}
B 5 -22.5 -122.5 -17.5 -117.5 {name=VDD dir=inout}
B 5 17.5 -122.5 22.5 -117.5 {name=VSTI dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=VBP dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=VBN dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VLIM dir=out}
B 5 97.5 57.5 102.5 62.5 {name=VRP dir=out}
T {@symname} -80 125 0 0 0.25 0.25 {}
T {@name} -80 105 0 0 0.2 0.2 {}
