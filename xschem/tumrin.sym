v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 100 -130 0 0 0.2 0.2 {}
L 4 -100 -110 100 -110 {}
L 4 -100 110 100 110 {}
L 4 -100 -110 -100 110 {}
L 4 100 -110 100 110 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=VDD dir=inout}
L 4 -120 -90 -100 -90 {}
T {VDD} -95 -94 0 0 0.2 0.2 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=VSS dir=inout}
L 4 -120 -70 -100 -70 {}
T {VSS} -95 -74 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=CKP dir=in}
L 4 -120 -40 -100 -40 {}
T {CKP} -95 -44 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=CKN dir=in}
L 4 -120 -20 -100 -20 {}
T {CKN} -95 -24 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=EN dir=in}
L 4 -120 10 -100 10 {}
T {EN} -95 6 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=T2 dir=in}
L 4 -120 50 -100 50 {}
T {T2} -95 46 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=T1 dir=in}
L 4 -120 70 -100 70 {}
T {T1} -95 66 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=T0 dir=in}
L 4 -120 90 -100 90 {}
T {T0} -95 86 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=P1 dir=inout}
L 4 100 -40 120 -40 {}
T {P1} 95 -44 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=P2 dir=inout}
L 4 100 0 120 0 {}
T {P2} 95 -4 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=P3 dir=inout}
L 4 100 40 120 40 {}
T {P3} 95 36 0 1 0.2 0.2 {}
