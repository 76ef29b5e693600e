v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
tumrin_rx_buf.sch: differential clock buffer
------------------------------------------------} -200 -320 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=AP}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=AN}
C {opin.sym} -200 -80 0 0 {name=p5 lab=YP}
C {opin.sym} -200 -50 0 0 {name=p6 lab=YN}
C {sky130_fd_pr/pfet_01v8.sym} 0 -40 0 0 {name=M1 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -10 0 0 {name=l1 lab=P1}
C {lab_pin.sym} 20 -70 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -40 0 0 {name=l3 lab=AP}
C {lab_pin.sym} 20 -40 0 0 {name=l4 lab=VDD}
T {M1 W 2.5 L 0.15: p/n 2.5:1 for equal edges} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l5 lab=P1}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 40 0 0 {name=l7 lab=AP}
C {lab_pin.sym} 20 40 0 0 {name=l8 lab=VSS}
T {M2 W 1 L 0.15: light load on the input node} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -40 0 0 {name=M3 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -10 0 0 {name=l9 lab=P2}
C {lab_pin.sym} 420 -70 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 380 -40 0 0 {name=l11 lab=P1}
C {lab_pin.sym} 420 -40 0 0 {name=l12 lab=VDD}
T {M3 W 5 L 0.15: p/n 2.5:1 for equal edges} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 10 0 0 {name=l13 lab=P2}
C {lab_pin.sym} 420 70 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 380 40 0 0 {name=l15 lab=P1}
C {lab_pin.sym} 420 40 0 0 {name=l16 lab=VSS}
T {M4 W 2 L 0.15: fan-out of 2} 440 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -40 0 0 {name=M5 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -10 0 0 {name=l17 lab=YP}
C {lab_pin.sym} 820 -70 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 780 -40 0 0 {name=l19 lab=P2}
C {lab_pin.sym} 820 -40 0 0 {name=l20 lab=VDD}
T {M5 W 10 L 0.15: p/n 2.5:1 for equal edges} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 40 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 10 0 0 {name=l21 lab=YP}
C {lab_pin.sym} 820 70 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 780 40 0 0 {name=l23 lab=P2}
C {lab_pin.sym} 820 40 0 0 {name=l24 lab=VSS}
T {M6 W 4 L 0.15: drives the divider clock pins} 840 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=M7 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l25 lab=N1}
C {lab_pin.sym} 20 330 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} -20 360 0 0 {name=l27 lab=AN}
C {lab_pin.sym} 20 360 0 0 {name=l28 lab=VDD}
T {M7 W 2.5 L 0.15: p/n 2.5:1 for equal edges} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l29 lab=N1}
C {lab_pin.sym} 20 470 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} -20 440 0 0 {name=l31 lab=AN}
C {lab_pin.sym} 20 440 0 0 {name=l32 lab=VSS}
T {M8 W 1 L 0.15: light load on the input node} 40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 360 0 0 {name=M9 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l33 lab=N2}
C {lab_pin.sym} 420 330 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 380 360 0 0 {name=l35 lab=N1}
C {lab_pin.sym} 420 360 0 0 {name=l36 lab=VDD}
T {M9 W 5 L 0.15: p/n 2.5:1 for equal edges} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 440 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 410 0 0 {name=l37 lab=N2}
C {lab_pin.sym} 420 470 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 380 440 0 0 {name=l39 lab=N1}
C {lab_pin.sym} 420 440 0 0 {name=l40 lab=VSS}
T {M10 W 2 L 0.15: fan-out of 2} 440 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 360 0 0 {name=M11 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 390 0 0 {name=l41 lab=YN}
C {lab_pin.sym} 820 330 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 780 360 0 0 {name=l43 lab=N2}
C {lab_pin.sym} 820 360 0 0 {name=l44 lab=VDD}
T {M11 W 10 L 0.15: p/n 2.5:1 for equal edges} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 440 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 410 0 0 {name=l45 lab=YN}
C {lab_pin.sym} 820 470 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 780 440 0 0 {name=l47 lab=N2}
C {lab_pin.sym} 820 440 0 0 {name=l48 lab=VSS}
T {M12 W 4 L 0.15: drives the divider clock pins} 840 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -40 0 0 {name=M13 L=0.15 W=1.75 nf=1 mult=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
nrd=0.1657 nrs=0.1657 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -10 0 0 {name=l49 lab=N1}
C {lab_pin.sym} 1420 -70 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 1380 -40 0 0 {name=l51 lab=P1}
C {lab_pin.sym} 1420 -40 0 0 {name=l52 lab=VDD}
T {M13 W 1.75 L 0.15: 70 % of the chain stage, pulls the two edges together} 1440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 40 0 0 {name=M14 L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 10 0 0 {name=l53 lab=N1}
C {lab_pin.sym} 1420 70 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1380 40 0 0 {name=l55 lab=P1}
C {lab_pin.sym} 1420 40 0 0 {name=l56 lab=VSS}
T {M14 W 0.7 L 0.15: 70 % of the chain stage, pulls the two edges together} 1440 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -40 0 0 {name=M15 L=0.15 W=1.75 nf=1 mult=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08
nrd=0.1657 nrs=0.1657 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -10 0 0 {name=l57 lab=P1}
C {lab_pin.sym} 1820 -70 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 1780 -40 0 0 {name=l59 lab=N1}
C {lab_pin.sym} 1820 -40 0 0 {name=l60 lab=VDD}
T {M15 W 1.75 L 0.15: 70 % of the chain stage, pulls the two edges together} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 40 0 0 {name=M16 L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 10 0 0 {name=l61 lab=P1}
C {lab_pin.sym} 1820 70 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1780 40 0 0 {name=l63 lab=N1}
C {lab_pin.sym} 1820 40 0 0 {name=l64 lab=VSS}
T {M16 W 0.7 L 0.15: 70 % of the chain stage, pulls the two edges together} 1840 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 360 0 0 {name=M17 L=0.15 W=3.5 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 390 0 0 {name=l65 lab=N2}
C {lab_pin.sym} 1420 330 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1380 360 0 0 {name=l67 lab=P2}
C {lab_pin.sym} 1420 360 0 0 {name=l68 lab=VDD}
T {M17 W 3.5 L 0.15: 70 % of the chain stage, pulls the two edges together} 1440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 440 0 0 {name=M18 L=0.15 W=1.4 nf=1 mult=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 410 0 0 {name=l69 lab=N2}
C {lab_pin.sym} 1420 470 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1380 440 0 0 {name=l71 lab=P2}
C {lab_pin.sym} 1420 440 0 0 {name=l72 lab=VSS}
T {M18 W 1.4 L 0.15: 70 % of the chain stage, pulls the two edges together} 1440 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 360 0 0 {name=M19 L=0.15 W=3.5 nf=1 mult=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 390 0 0 {name=l73 lab=P2}
C {lab_pin.sym} 1820 330 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 1780 360 0 0 {name=l75 lab=N2}
C {lab_pin.sym} 1820 360 0 0 {name=l76 lab=VDD}
T {M19 W 3.5 L 0.15: 70 % of the chain stage, pulls the two edges together} 1840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=M20 L=0.15 W=1.4 nf=1 mult=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 0 {name=l77 lab=P2}
C {lab_pin.sym} 1820 470 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1780 440 0 0 {name=l79 lab=N2}
C {lab_pin.sym} 1820 440 0 0 {name=l80 lab=VSS}
T {M20 W 1.4 L 0.15: 70 % of the chain stage, pulls the two edges together} 1840 420 0 0 0.2 0.2 {}
