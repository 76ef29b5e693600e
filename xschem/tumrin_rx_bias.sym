v {xschem version=3.4.5 file_version=1.2}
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
T {@symname} -60 -60 0 0 0.2 0.2 {}
T {@name} 60 -60 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VSS dir=inout}
L 4 80 -20 100 -20 {}
T {VSS} 75 -24 0 1 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IN dir=in}
L 4 -100 -20 -80 -20 {}
T {IN} -75 -24 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=A dir=inout}
L 4 80 0 100 0 {}
T {A} 75 -4 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=Y dir=inout}
L 4 80 20 100 20 {}
T {Y} 75 16 0 1 0.15 0.15 {}
