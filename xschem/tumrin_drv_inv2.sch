v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tumrin_drv_inv2.sch: second inverter of a switch gate chain
------------------------------------------------------------} -400 -300 0 0 0.3 0.3 {}
T {Wp 10.5: weak on purpose, so the chain adds to the gap} 60 -60 0 0 0.2 0.2 {}
T {Wn 7.5: n-heavy, fan-out of 3 into the third stage} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M1 L=0.15 W=10.5 nf=1 mult=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
nrd=0.02762 nrs=0.02762 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M2 L=0.15 W=7.5 nf=1 mult=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
nrd=0.03867 nrs=0.03867 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
