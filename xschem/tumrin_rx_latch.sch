v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
tumrin_rx_latch.sch: weak cross-coupled pair
------------------------------------------------} -200 -320 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=P}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=N}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M1 L=1 W=1.05 nf=1 mult=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
nrd=0.2762 nrs=0.2762 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -10 0 0 {name=l1 lab=N}
C {lab_pin.sym} 20 -70 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -40 0 0 {name=l3 lab=P}
C {lab_pin.sym} 20 -40 0 0 {name=l4 lab=VDD}
T {M1 W 1.05 L 1: weak, gm_x well below g_o} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M2 L=3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l5 lab=N}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 40 0 0 {name=l7 lab=P}
C {lab_pin.sym} 20 40 0 0 {name=l8 lab=VSS}
T {M2 W 0.42 L 3: L 3 holds gm_x below g_o at ss_cold} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=M3 L=1 W=1.05 nf=1 mult=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
nrd=0.2762 nrs=0.2762 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -10 0 0 {name=l9 lab=P}
C {lab_pin.sym} 420 -70 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 380 -40 0 0 {name=l11 lab=N}
C {lab_pin.sym} 420 -40 0 0 {name=l12 lab=VDD}
T {M3 W 1.05 L 1: weak, gm_x well below g_o} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=M4 L=3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 10 0 0 {name=l13 lab=P}
C {lab_pin.sym} 420 70 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 380 40 0 0 {name=l15 lab=N}
C {lab_pin.sym} 420 40 0 0 {name=l16 lab=VSS}
T {M4 W 0.42 L 3: L 3 holds gm_x below g_o at ss_cold} 440 20 0 0 0.2 0.2 {}
