v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tumrin_ph_dec.sch: quarter decode NAND with interlock and enable
------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=4.6 nf=1 mult=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
nrd=0.063 nrs=0.063 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 4.6: fast rise ends the phase} 40 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.42: static hold only} 340 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.42: static hold only} 640 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 1: pulls up fast when EN falls} 940 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.42: static hold only} 40 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M6 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 8: wide stack, shortens the interlock at the slow corners} 340 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M7 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 8: stack of three on the footer} 640 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M8 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 8: stack of three on the footer} 940 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=Y}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=B}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=C}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=Y}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=ENS}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=C}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=n1}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 620 170 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=B}
C {lab_pin.sym} 620 230 0 0 {name=l27 lab=n2}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 920 170 0 0 {name=l29 lab=n2}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=A}
C {lab_pin.sym} 920 230 0 0 {name=l31 lab=VG}
C {lab_pin.sym} 920 200 0 0 {name=l32 lab=VSS}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -210 0 0 {name=p3 lab=A}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=B}
C {ipin.sym} -400 -150 0 0 {name=p5 lab=C}
C {ipin.sym} -400 -120 0 0 {name=p6 lab=EN}
C {ipin.sym} -400 -90 0 0 {name=p7 lab=ENS}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=VG}
C {opin.sym} -400 -30 0 0 {name=p9 lab=Y}
