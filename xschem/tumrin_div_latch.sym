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
T {@name} 80 -130 0 0 0.2 0.2 {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VDD dir=inout}
L 4 -100 -90 -80 -90 {}
T {VDD} -75 -94 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VSS dir=inout}
L 4 -100 -70 -80 -70 {}
T {VSS} -75 -74 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=D dir=in}
L 4 -100 -50 -80 -50 {}
T {D} -75 -54 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=DB dir=in}
L 4 -100 -30 -80 -30 {}
T {DB} -75 -34 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=G dir=in}
L 4 -100 -10 -80 -10 {}
T {G} -75 -14 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=GB dir=in}
L 4 -100 10 -80 10 {}
T {GB} -75 6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=CLR dir=in}
L 4 -100 30 -80 30 {}
T {CLR} -75 26 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=CLRB dir=in}
L 4 -100 50 -80 50 {}
T {CLRB} -75 46 0 0 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=Q dir=out}
L 4 80 70 100 70 {}
T {Q} 75 66 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=QB dir=out}
L 4 80 90 100 90 {}
T {QB} 75 86 0 1 0.2 0.2 {}
