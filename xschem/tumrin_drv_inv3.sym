v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* tumrin_drv_inv3.sym: third inverter of a switch gate chain
* ---------------------------------------------------------------------------
}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {@symname} -60 -6 0 0 0.3 0.3 {}
T {@name} 75 -62 0 0 0.2 0.2 {}
L 4 -70 -40 70 -40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 70 -40 70 40 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=A dir=in}
L 4 -90 -20 -70 -20 {}
T {A} -65 -24 0 0 0.2 0.2 {}
B 5 87.5 -22.5 92.5 -17.5 {name=Y dir=out}
L 4 70 -20 90 -20 {}
T {Y} 65 -24 0 1 0.2 0.2 {}
B 5 87.5 -2.5 92.5 2.5 {name=VDD dir=inout}
L 4 70 0 90 0 {}
T {VDD} 65 -4 0 1 0.2 0.2 {}
B 5 87.5 17.5 92.5 22.5 {name=VSS dir=inout}
L 4 70 20 90 20 {}
T {VSS} 65 16 0 1 0.2 0.2 {}
