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
T {@name} 80 -80 0 0 0.2 0.2 {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDD dir=inout}
L 4 -100 -40 -80 -40 {}
T {VDD} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
L 4 -100 -20 -80 -20 {}
T {VSS} -75 -24 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
L 4 -100 0 -80 0 {}
T {EN} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ENS dir=in}
L 4 -100 20 -80 20 {}
T {ENS} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VG dir=inout}
L 4 -100 40 -80 40 {}
T {VG} -75 36 0 0 0.2 0.2 {}
