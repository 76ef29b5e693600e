v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tumrin_div_dffr.sch: flop with asynchronous clear
------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.84: drives one NOR input} 40 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 0.42: minimum width} 340 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 0.6: master pass gate} 640 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.6: master pass gate} 940 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.84: NAND for the clear} 40 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.84: NAND for the clear} 340 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 0.84: two in series} 640 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 0.84: two in series} 940 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.42: keeper, minimum width} 40 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.42: keeper, minimum width} 340 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 0.42: keeper, minimum width} 640 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 0.42: keeper, minimum width} 940 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M13 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 0.6: slave pass gate} 40 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M14 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.6: slave pass gate} 340 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M15 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 6: drives ENS to the phase footer} 640 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=M16 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 6: drives ENS to the phase footer} 940 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M17 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 1.5: drives ENS to the phase footer} 40 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M18 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 1.5: fast clear of ENS} 340 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.42: keeper, minimum width} 640 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.42: keeper, minimum width} 940 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 0.42: keeper, minimum width} 40 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 0.42: keeper, minimum width} 340 930 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=clr}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=clr}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=RB}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=CKB}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=D}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=a}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=D}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=b}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=a}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 320 230 0 0 {name=l21 lab=b}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=RB}
C {lab_pin.sym} 320 170 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 620 170 0 0 {name=l25 lab=b}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=a}
C {lab_pin.sym} 620 230 0 0 {name=l27 lab=m1}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 920 170 0 0 {name=l29 lab=m1}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=RB}
C {lab_pin.sym} 920 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=k1}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=b}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 320 430 0 0 {name=l37 lab=a}
C {lab_pin.sym} 280 400 0 0 {name=l38 lab=CKB}
C {lab_pin.sym} 320 370 0 0 {name=l39 lab=k1}
C {lab_pin.sym} 320 400 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 620 370 0 0 {name=l41 lab=a}
C {lab_pin.sym} 580 400 0 0 {name=l42 lab=CK}
C {lab_pin.sym} 620 430 0 0 {name=l43 lab=k2}
C {lab_pin.sym} 620 400 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 920 370 0 0 {name=l45 lab=k2}
C {lab_pin.sym} 880 400 0 0 {name=l46 lab=b}
C {lab_pin.sym} 920 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 400 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=c}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=b}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 320 630 0 0 {name=l53 lab=c}
C {lab_pin.sym} 280 600 0 0 {name=l54 lab=CKB}
C {lab_pin.sym} 320 570 0 0 {name=l55 lab=b}
C {lab_pin.sym} 320 600 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 620 630 0 0 {name=l57 lab=m2}
C {lab_pin.sym} 580 600 0 0 {name=l58 lab=clr}
C {lab_pin.sym} 620 570 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 620 600 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 920 630 0 0 {name=l61 lab=Q}
C {lab_pin.sym} 880 600 0 0 {name=l62 lab=c}
C {lab_pin.sym} 920 570 0 0 {name=l63 lab=m2}
C {lab_pin.sym} 920 600 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=Q}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=c}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 320 770 0 0 {name=l69 lab=Q}
C {lab_pin.sym} 280 800 0 0 {name=l70 lab=clr}
C {lab_pin.sym} 320 830 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 320 800 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 620 830 0 0 {name=l73 lab=k3}
C {lab_pin.sym} 580 800 0 0 {name=l74 lab=Q}
C {lab_pin.sym} 620 770 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 620 800 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 920 830 0 0 {name=l77 lab=c}
C {lab_pin.sym} 880 800 0 0 {name=l78 lab=CK}
C {lab_pin.sym} 920 770 0 0 {name=l79 lab=k3}
C {lab_pin.sym} 920 800 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 20 970 0 0 {name=l81 lab=c}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=CKB}
C {lab_pin.sym} 20 1030 0 0 {name=l83 lab=k4}
C {lab_pin.sym} 20 1000 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 320 970 0 0 {name=l85 lab=k4}
C {lab_pin.sym} 280 1000 0 0 {name=l86 lab=Q}
C {lab_pin.sym} 320 1030 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 320 1000 0 0 {name=l88 lab=VSS}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -210 0 0 {name=p3 lab=D}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=CK}
C {ipin.sym} -400 -150 0 0 {name=p5 lab=CKB}
C {ipin.sym} -400 -120 0 0 {name=p6 lab=RB}
C {opin.sym} -400 -90 0 0 {name=p7 lab=Q}
