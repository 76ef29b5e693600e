v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 80 -70 0 0 0.2 0.2 {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VDD dir=inout}
L 4 -100 -30 -80 -30 {}
T {VDD} -75 -34 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VSS dir=inout}
L 4 -100 -10 -80 -10 {}
T {VSS} -75 -14 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=A dir=in}
L 4 -100 10 -80 10 {}
T {A} -75 6 0 0 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=Y dir=out}
L 4 80 30 100 30 {}
T {Y} 75 26 0 1 0.2 0.2 {}
