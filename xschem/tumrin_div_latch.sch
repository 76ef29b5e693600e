v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tumrin_div_latch.sch: differential static latch with clear
------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 4: p/n ratio for 50 % duty} 40 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=4.84 nf=1 mult=1 ad=1.404 as=1.404 pd=10.26 ps=10.26
nrd=0.05992 nrs=0.05992 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 4.84: clock load the receiver is set for} 340 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=1.62 nf=1 mult=1 ad=0.4698 as=0.4698 pd=3.82 ps=3.82
nrd=0.179 nrs=0.179 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 1.62: clock load kept, toggles 700 MHz} 640 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 1.2: data input, toggles 700 MHz} 940 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.84: unclocked keeper, input stack wins} 40 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 0.42: unclocked keeper, minimum width} 940 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 4: mirror of M1} 40 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M10 L=0.15 W=4.84 nf=1 mult=1 ad=1.404 as=1.404 pd=10.26 ps=10.26
nrd=0.05992 nrs=0.05992 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 4.84: mirror of M2} 340 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M11 L=0.15 W=1.62 nf=1 mult=1 ad=0.4698 as=0.4698 pd=3.82 ps=3.82
nrd=0.179 nrs=0.179 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 1.62: mirror of M3} 640 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M12 L=0.15 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
nrd=0.2417 nrs=0.2417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 1.2: mirror of M4} 940 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.84: mirror of M5} 40 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 0.42: mirror of M8} 940 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M17 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 10: header, small drop for four stacks} 40 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M18 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 4: footer, small drop for four stacks} 340 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 0.5: clear, no fight with rails off} 640 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 1: clear, no fight with rails off} 940 730 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=pa}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=DB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=Q}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=GB}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=pa}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=G}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=na}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=na}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=DB}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vn}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=Q}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=QB}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=vp}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 920 170 0 0 {name=l29 lab=Q}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=QB}
C {lab_pin.sym} 920 230 0 0 {name=l31 lab=vn}
C {lab_pin.sym} 920 200 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 20 430 0 0 {name=l33 lab=pc}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=D}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=vp}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 320 430 0 0 {name=l37 lab=QB}
C {lab_pin.sym} 280 400 0 0 {name=l38 lab=GB}
C {lab_pin.sym} 320 370 0 0 {name=l39 lab=pc}
C {lab_pin.sym} 320 400 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 620 370 0 0 {name=l41 lab=QB}
C {lab_pin.sym} 580 400 0 0 {name=l42 lab=G}
C {lab_pin.sym} 620 430 0 0 {name=l43 lab=nc}
C {lab_pin.sym} 620 400 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 920 370 0 0 {name=l45 lab=nc}
C {lab_pin.sym} 880 400 0 0 {name=l46 lab=D}
C {lab_pin.sym} 920 430 0 0 {name=l47 lab=vn}
C {lab_pin.sym} 920 400 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=QB}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=Q}
C {lab_pin.sym} 20 570 0 0 {name=l51 lab=vp}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 920 570 0 0 {name=l61 lab=QB}
C {lab_pin.sym} 880 600 0 0 {name=l62 lab=Q}
C {lab_pin.sym} 920 630 0 0 {name=l63 lab=vn}
C {lab_pin.sym} 920 600 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 20 830 0 0 {name=l65 lab=vp}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=CLR}
C {lab_pin.sym} 20 770 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 320 770 0 0 {name=l69 lab=vn}
C {lab_pin.sym} 280 800 0 0 {name=l70 lab=CLRB}
C {lab_pin.sym} 320 830 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 320 800 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 620 770 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 580 800 0 0 {name=l74 lab=CLR}
C {lab_pin.sym} 620 830 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 920 830 0 0 {name=l77 lab=QB}
C {lab_pin.sym} 880 800 0 0 {name=l78 lab=CLRB}
C {lab_pin.sym} 920 770 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 920 800 0 0 {name=l80 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -210 0 0 {name=p3 lab=D}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=DB}
C {ipin.sym} -400 -150 0 0 {name=p5 lab=G}
C {ipin.sym} -400 -120 0 0 {name=p6 lab=GB}
C {ipin.sym} -400 -90 0 0 {name=p7 lab=CLR}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=CLRB}
C {opin.sym} -400 -30 0 0 {name=p9 lab=Q}
C {opin.sym} -400 0 0 0 {name=p10 lab=QB}
