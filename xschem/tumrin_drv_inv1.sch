v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tumrin_drv_inv1.sch: first inverter of a switch gate chain
------------------------------------------------------------} -400 -300 0 0 0.3 0.3 {}
T {Wp 4: p/n 2:1, fast first stage keeps the chain skew from tracking the corner} 60 -60 0 0 0.2 0.2 {}
T {Wn 2: twice the first cut, also halves the mismatch spread} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -40 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -10 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 20 10 0 0 {name=l4 lab=Y}
C {lab_pin.sym} 20 40 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 -40 0 0 {name=l7 lab=A}
C {lab_pin.sym} -20 40 0 0 {name=l8 lab=A}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=A}
C {opin.sym} 200 -100 0 0 {name=p2 lab=Y}
C {iopin.sym} 200 -140 0 0 {name=p3 lab=VDD}
C {iopin.sym} 200 -180 0 0 {name=p4 lab=VSS}
