v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
tumrin_rx_inv.sch: self-biased input inverter
------------------------------------------------} -200 -320 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=A}
C {opin.sym} -200 -110 0 0 {name=p4 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M1 L=0.15 W=7 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
nrd=0.0414 nrs=0.0414 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -10 0 0 {name=l1 lab=Y}
C {lab_pin.sym} 20 -70 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -40 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 -40 0 0 {name=l4 lab=VDD}
T {M1 W 7 L 0.15: p/n 3.5:1 puts the trip point near vdd/2} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l5 lab=Y}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 40 0 0 {name=l7 lab=A}
C {lab_pin.sym} 20 40 0 0 {name=l8 lab=VSS}
T {M2 W 2 L 0.15: about 65 uA self-bias at tt} 40 20 0 0 0.2 0.2 {}
