* ---------------------------------------------------------------------------
* tumrin_tune.spice: binary MIM tuning bank on the antenna port
* ---------------------------------------------------------------------------

.subckt tumrin_tune VDD VSS P3 T2 T1 T0

* ---- Capacitors ----
* One 1 pF unit (W = L = 22.2 um) is repeated so that the bits track.
xc0 P3 N0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1  $ bit 0, 1 pF
xc1 P3 N1 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=2 m=2  $ bit 1, 2 pF
xc2 P3 N2 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=4 m=4  $ bit 2, 4 pF

* ---- Switches ----
* The switches sit on the bottom plates, away from P3.
xn0 N0 T0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0  $ Ron about 55 ohm, Q of 18 at 160 MHz
xn1 N1 T1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0  $ twice bit 0, same Q
xn2 N2 T2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0  $ twice bit 1, same Q

* ---- Off-bit bias ----
* An open bottom plate follows P3, and on its negative peaks an off switch
* would conduct. With the bit low, a pfet on T feeds an nfet diode that holds
* the plate near VDD - Vt. The diode conducts only on negative peaks, so the
* plate swings above that level, the off switch's V_GS stays at or below 0 V
* and the plate stays under 2.0 V. With the bit high the pfet is off, and the
* bias draws only leakage.
xbp0 M0 T0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0  $ minimum two-finger device
xbd0 M0 M0 N0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0  $ diode, leaks only on negative peaks
xbp1 M1 T1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0  $ as xbp0
xbd1 M1 M1 N1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0  $ as xbd0
xbp2 M2 T2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0  $ as xbp0
xbd2 M2 M2 N2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0  $ as xbd0

.ends tumrin_tune
