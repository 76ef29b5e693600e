v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tumrin_ph_en.sch: phase enable footer
------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 2: lifts the footer node when EN falls} 40 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 24: three times a decode leg, keeps the interlock short} 340 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 24: three times a decode leg, keeps the interlock short} 640 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=VG}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VG}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ENS}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=n1}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -210 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=ENS}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=VG}
