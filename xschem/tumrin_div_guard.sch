v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tumrin_div_guard.sch: clock-loss guard on the synchroniser clear
------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
T {Each timer is held at VSS while its clock is high and charges through
its resistor while the clock is low, so a clock stopped at either
level trips one of them. RB is EN while both timers are low.} -400 -520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 0.42: least load on CK, still holds ta near VSS against R1} 40 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 0.42: matches M1, so CK and CKB carry equal loads} 340 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=R1 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
T {R1 L 300: about 330 kohm, 10 uW, since ta stays near VSS while CK runs} 640 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 {name=R2 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
T {R2 L 300: matches R1} 940 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {C1 8 x 8: about 0.13 pF, with the inverter gates near 0.16 pF and R1 C1 near 50 ns} 40 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {C2 8 x 8: matches C1} 340 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M3 L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 3 L 1: threshold near VDD/2, long for matching, since ta crosses it slowly} 640 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M4 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 1 L 1: threshold near VDD/2, long for matching} 940 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M5 L=1 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 3 L 1: matches M3} 40 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M6 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 1 L 1: matches M4} 340 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.84: NAND3, light load} 640 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.84: NAND3, light load} 940 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.84: NAND3, light load} 40 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 0.84: three in series} 340 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 0.84: three in series} 640 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 0.84: three in series} 940 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 2: drives both synchroniser clears} 40 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 1: drives both synchroniser clears} 340 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.42 L 1: weak pull-up that snaps ta once na falls, overridden by M1} 640 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=M16 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 0.42 L 1: matches M15} 940 730 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1000 0 0 {name=R3 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
T {R3 L 20: about 22 kohm, so M1's gate charges after CK's edge and the receiver's duty stays put} 40 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1000 0 0 {name=R4 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
T {R4 L 20: matches R3} 340 930 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ta}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ga}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=tb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=gb}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=ta}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 900 -30 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 900 30 0 0 {name=l13 lab=tb}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 0 170 0 0 {name=l15 lab=ta}
C {lab_pin.sym} 0 230 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 300 170 0 0 {name=l17 lab=tb}
C {lab_pin.sym} 300 230 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 620 230 0 0 {name=l19 lab=na}
C {lab_pin.sym} 580 200 0 0 {name=l20 lab=ta}
C {lab_pin.sym} 620 170 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 620 200 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 920 170 0 0 {name=l23 lab=na}
C {lab_pin.sym} 880 200 0 0 {name=l24 lab=ta}
C {lab_pin.sym} 920 230 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=nb}
C {lab_pin.sym} -20 400 0 0 {name=l28 lab=tb}
C {lab_pin.sym} 20 370 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 320 370 0 0 {name=l31 lab=nb}
C {lab_pin.sym} 280 400 0 0 {name=l32 lab=tb}
C {lab_pin.sym} 320 430 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 320 400 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 620 430 0 0 {name=l35 lab=rbn}
C {lab_pin.sym} 580 400 0 0 {name=l36 lab=EN}
C {lab_pin.sym} 620 370 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 620 400 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 920 430 0 0 {name=l39 lab=rbn}
C {lab_pin.sym} 880 400 0 0 {name=l40 lab=na}
C {lab_pin.sym} 920 370 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 920 400 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l43 lab=rbn}
C {lab_pin.sym} -20 600 0 0 {name=l44 lab=nb}
C {lab_pin.sym} 20 570 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 320 570 0 0 {name=l47 lab=rbn}
C {lab_pin.sym} 280 600 0 0 {name=l48 lab=EN}
C {lab_pin.sym} 320 630 0 0 {name=l49 lab=s1}
C {lab_pin.sym} 320 600 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 620 570 0 0 {name=l51 lab=s1}
C {lab_pin.sym} 580 600 0 0 {name=l52 lab=na}
C {lab_pin.sym} 620 630 0 0 {name=l53 lab=s2}
C {lab_pin.sym} 620 600 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 920 570 0 0 {name=l55 lab=s2}
C {lab_pin.sym} 880 600 0 0 {name=l56 lab=nb}
C {lab_pin.sym} 920 630 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 20 830 0 0 {name=l59 lab=RB}
C {lab_pin.sym} -20 800 0 0 {name=l60 lab=rbn}
C {lab_pin.sym} 20 770 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 20 800 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 320 770 0 0 {name=l63 lab=RB}
C {lab_pin.sym} 280 800 0 0 {name=l64 lab=rbn}
C {lab_pin.sym} 320 830 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 320 800 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 620 830 0 0 {name=l67 lab=ta}
C {lab_pin.sym} 580 800 0 0 {name=l68 lab=na}
C {lab_pin.sym} 620 770 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 620 800 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 920 830 0 0 {name=l71 lab=tb}
C {lab_pin.sym} 880 800 0 0 {name=l72 lab=nb}
C {lab_pin.sym} 920 770 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 920 800 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 0 970 0 0 {name=l75 lab=CK}
C {lab_pin.sym} 0 1030 0 0 {name=l76 lab=ga}
C {lab_pin.sym} -20 1000 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 300 970 0 0 {name=l78 lab=CKB}
C {lab_pin.sym} 300 1030 0 0 {name=l79 lab=gb}
C {lab_pin.sym} 280 1000 0 0 {name=l80 lab=VSS}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -210 0 0 {name=p3 lab=CK}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=CKB}
C {ipin.sym} -400 -150 0 0 {name=p5 lab=EN}
C {opin.sym} -400 -120 0 0 {name=p6 lab=RB}
