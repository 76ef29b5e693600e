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
T {@name} 80 -90 0 0 0.2 0.2 {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VDD dir=inout}
L 4 -100 -50 -80 -50 {}
T {VDD} -75 -54 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSS dir=inout}
L 4 -100 -30 -80 -30 {}
T {VSS} -75 -34 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=CK dir=in}
L 4 -100 -10 -80 -10 {}
T {CK} -75 -14 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=CKB dir=in}
L 4 -100 10 -80 10 {}
T {CKB} -75 6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=EN dir=in}
L 4 -100 30 -80 30 {}
T {EN} -75 26 0 0 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=RB dir=out}
L 4 80 50 100 50 {}
T {RB} 75 46 0 1 0.2 0.2 {}
