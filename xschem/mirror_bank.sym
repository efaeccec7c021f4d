v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
L 4 0 -60 0 -40 {}
T {VDD} -8 -36 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {VBP} -75 -6 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {COL} 75 -6 0 1 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBP dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=COL dir=inout}
T {@symname} -80 65 0 0 0.25 0.25 {}
T {@name} -80 45 0 0 0.2 0.2 {}
