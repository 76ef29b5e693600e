v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
T {@symname} -60 -70 0 0 0.2 0.2 {}
T {@name} 60 -70 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=VDD dir=inout}
L 4 80 -30 100 -30 {}
T {VDD} 75 -34 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VSS dir=inout}
L 4 80 -10 100 -10 {}
T {VSS} 75 -14 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=P dir=inout}
L 4 80 10 100 10 {}
T {P} 75 6 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=N dir=inout}
L 4 80 30 100 30 {}
T {N} 75 26 0 1 0.15 0.15 {}
