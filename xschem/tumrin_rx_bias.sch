v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
tumrin_rx_bias.sch: input coupling and self-bias feedback
------------------------------------------------} -200 -320 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=IN}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=A}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=Y}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=IN}
T {C1 22 x 22: 1 pF against about 25 fF of gate} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=R1 L=89.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=A}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=VSS}
T {R1 L 89.4: about 90 kohm at tt, R_f C_t near 90 ns} 340 -20 0 0 0.2 0.2 {}
