* ---------------------------------------------------------------------------
* tumrin_core.spice: four-path switch core with last driver stages
* ---------------------------------------------------------------------------

.include tumrin_tune.spice

.subckt tumrin_core VDD VSS P1 P2 P3 GA1 GA2 GA3 GA4 GB1 GB2 GB3 GB4 T2 T1 T0

* ---- Last driver stages ----
* Wp 130, Wn 44: 80 ps edges into a switch gate at ss_hot, p/n 3:1
xpa1 SA1 GA1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=130 nf=10 ad=18.85 as=22.62 pd=132.9 ps=159.5 nrd=0.0022 nrs=0.0022 sa=0 sb=0 sd=0
xna1 SA1 GA1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=44 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74 nrd=0.0066 nrs=0.0066 sa=0 sb=0 sd=0
xpa2 SA2 GA2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=130 nf=10 ad=18.85 as=22.62 pd=132.9 ps=159.5 nrd=0.0022 nrs=0.0022 sa=0 sb=0 sd=0
xna2 SA2 GA2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=44 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74 nrd=0.0066 nrs=0.0066 sa=0 sb=0 sd=0
xpa3 SA3 GA3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=130 nf=10 ad=18.85 as=22.62 pd=132.9 ps=159.5 nrd=0.0022 nrs=0.0022 sa=0 sb=0 sd=0
xna3 SA3 GA3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=44 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74 nrd=0.0066 nrs=0.0066 sa=0 sb=0 sd=0
xpa4 SA4 GA4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=130 nf=10 ad=18.85 as=22.62 pd=132.9 ps=159.5 nrd=0.0022 nrs=0.0022 sa=0 sb=0 sd=0
xna4 SA4 GA4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=44 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74 nrd=0.0066 nrs=0.0066 sa=0 sb=0 sd=0
xpb1 SB1 GB1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=130 nf=10 ad=18.85 as=22.62 pd=132.9 ps=159.5 nrd=0.0022 nrs=0.0022 sa=0 sb=0 sd=0
xnb1 SB1 GB1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=44 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74 nrd=0.0066 nrs=0.0066 sa=0 sb=0 sd=0
xpb2 SB2 GB2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=130 nf=10 ad=18.85 as=22.62 pd=132.9 ps=159.5 nrd=0.0022 nrs=0.0022 sa=0 sb=0 sd=0
xnb2 SB2 GB2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=44 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74 nrd=0.0066 nrs=0.0066 sa=0 sb=0 sd=0
xpb3 SB3 GB3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=130 nf=10 ad=18.85 as=22.62 pd=132.9 ps=159.5 nrd=0.0022 nrs=0.0022 sa=0 sb=0 sd=0
xnb3 SB3 GB3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=44 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74 nrd=0.0066 nrs=0.0066 sa=0 sb=0 sd=0
xpb4 SB4 GB4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=130 nf=10 ad=18.85 as=22.62 pd=132.9 ps=159.5 nrd=0.0022 nrs=0.0022 sa=0 sb=0 sd=0
xnb4 SB4 GB4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=44 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74 nrd=0.0066 nrs=0.0066 sa=0 sb=0 sd=0

* ---- Switches ----
* W 270 in ten 27 um fingers: Ron 4.4 ohm at ss_hot, and wide fingers keep
* the extracted device count low. The five shared drains face the port to
* keep its capacitance down. The extraction carries no wiring resistance.
* Its estimate from the drawn squares, printed by make layout, is 0.39 ohm
* a path against 0.5.
xsa1 P1 SA1 X1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=270 nf=10 ad=39.15 as=46.98 pd=272.9 ps=327.48 nrd=0.0011 nrs=0.0011 sa=0 sb=0 sd=0
xsa2 P1 SA2 X2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=270 nf=10 ad=39.15 as=46.98 pd=272.9 ps=327.48 nrd=0.0011 nrs=0.0011 sa=0 sb=0 sd=0
xsa3 P1 SA3 X3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=270 nf=10 ad=39.15 as=46.98 pd=272.9 ps=327.48 nrd=0.0011 nrs=0.0011 sa=0 sb=0 sd=0
xsa4 P1 SA4 X4 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=270 nf=10 ad=39.15 as=46.98 pd=272.9 ps=327.48 nrd=0.0011 nrs=0.0011 sa=0 sb=0 sd=0
xsb1 P2 SB1 X1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=270 nf=10 ad=39.15 as=46.98 pd=272.9 ps=327.48 nrd=0.0011 nrs=0.0011 sa=0 sb=0 sd=0
xsb2 P2 SB2 X2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=270 nf=10 ad=39.15 as=46.98 pd=272.9 ps=327.48 nrd=0.0011 nrs=0.0011 sa=0 sb=0 sd=0
xsb3 P2 SB3 X3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=270 nf=10 ad=39.15 as=46.98 pd=272.9 ps=327.48 nrd=0.0011 nrs=0.0011 sa=0 sb=0 sd=0
xsb4 P2 SB4 X4 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=270 nf=10 ad=39.15 as=46.98 pd=272.9 ps=327.48 nrd=0.0011 nrs=0.0011 sa=0 sb=0 sd=0

* ---- Path capacitors ----
* 16 units of 23.8 um square make 18.4 pF a path, which centres the port 1
* to 2 notch on 160 MHz (0.8 f_LO) at f_LO = 200 MHz with code 000.
xc1 X1 P3 sky130_fd_pr__cap_mim_m3_1 W=23.8 L=23.8 MF=16 m=16
xc2 X2 P3 sky130_fd_pr__cap_mim_m3_1 W=23.8 L=23.8 MF=16 m=16
xc3 X3 P3 sky130_fd_pr__cap_mim_m3_1 W=23.8 L=23.8 MF=16 m=16
xc4 X4 P3 sky130_fd_pr__cap_mim_m3_1 W=23.8 L=23.8 MF=16 m=16

* ---- Tuning bank ----
xtune VDD VSS P3 T2 T1 T0 tumrin_tune

* Wire loads come from the extracted layout, which the testbenches simulate
* in place of this netlist.

.ends tumrin_core
