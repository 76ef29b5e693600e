v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tumrin_ph_buf.sch: phase output buffer, three stages
------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 4: wide, so R1 sets the rise of s1} 40 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 -200 0 0 {name=R1 L=3.5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {R1 L 3.5: about 4.0 kohm, slows only the rise that starts a phase.
Cut from 4 um for the drawn decode nodes (25 fF each), which widened the gaps} 190 -240 0 0 0.15 0.15 {}
T {R1 adds to the non-overlap with less spread over the corners than a
gate delay, because the poly resistor varies far less than the transistors.
The interlock in tumrin_ph_dec still keeps the phases in order.} 190 -300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.3 W=1.15 nf=1 mult=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
nrd=0.2522 nrs=0.2522 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 1.15 L 0.3: area for matching, so mismatch moves the end of a
phase half as much as at 0.75/0.15; W sets the gap} 340 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=0.15 W=3.7 nf=1 mult=1 ad=1.073 as=1.073 pd=7.98 ps=7.98
nrd=0.0784 nrs=0.0784 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 3.7: fan-out of 3} 640 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
nrd=0.1812 nrs=0.1812 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 1.6: fan-out of 3, trims the gap} 940 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=12.6 nf=1 mult=1 ad=3.654 as=3.654 pd=25.78 ps=25.78
nrd=0.02302 nrs=0.02302 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W 12.6: 60 ps rise into two first driver stages} 40 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M6 L=0.15 W=4.65 nf=1 mult=1 ad=1.3485 as=1.3485 pd=9.88 ps=9.88
nrd=0.06237 nrs=0.06237 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W 4.65: 50 ps fall into two first driver stages} 340 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=s1r}
C {lab_pin.sym} 150 -230 0 0 {name=l25 lab=s1r}
C {lab_pin.sym} 150 -170 0 0 {name=l26 lab=s1}
C {lab_pin.sym} 130 -200 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=s1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=s2}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=s1}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=s2}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=s1}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=Y}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=s2}
C {lab_pin.sym} 20 170 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=s2}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=VSS}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -210 0 0 {name=p3 lab=A}
C {opin.sym} -400 -180 0 0 {name=p4 lab=Y}
