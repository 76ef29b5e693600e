txstep: isolation, loss and core device voltages against TX level
* ---------------------------------------------------------------------------
* txstep.sp: P1 tone stepped by 3 dB from -30 to +6 dBm
* ---------------------------------------------------------------------------

.param t_en=20n t_dis=1 t_ckon=1n t_ckoff=1
.param t_stop=580n
.include fixture.spice

vdd vdd 0 {vdd}

* Thirteen steps, index held in step and the available power in dBm in
* level. Step 0 runs to 100 ns so that the
* circulator has woken from EN before its window. Every later step is 40 ns,
* 15 ns of settling (about four path time constants) and one common period
* of 25 ns at f_RF = 0.8 f_LO, 200 MHz.
vstep step 0 pwl(0 0 100n 0 100.1n 1 140n 1 140.1n 2 180n 2 180.1n 3 220n 3 220.1n 4
+ 260n 4 260.1n 5 300n 5 300.1n 6 340n 6 340.1n 7 380n 7 380.1n 8 420n 8 420.1n 9
+ 460n 9 460.1n 10 500n 10 500.1n 11 540n 11 540.1n 12)
blevel level 0 v = -30+3*v(step)
b1 e1 0 v = sqrt(8*50*1m*pow(10, v(level)/10))*sin(2*pi*{ratio*flo}*time)
v3 e3 0 0
vtstop tstop 0 {t_stop}

.tran 20p {t_stop} 0 100p

* Core nodes by the names that the extracted core keeps: switch gates sa and
* sb, path nodes x, last-stage inputs ga and gb, tuning-bit plates n and
* their bias nodes m.
.control
set num_threads=1
save v(en) v(step) v(level) v(vdd) v(e1) v(p1) v(p2) v(p3) v(t0) v(t1) v(t2) v(tstop)
+ v(xdut.ga1) v(xdut.ga2) v(xdut.ga3) v(xdut.ga4) v(xdut.gb1) v(xdut.gb2) v(xdut.gb3) v(xdut.gb4)
+ v(xdut.xcore.sa1) v(xdut.xcore.sa2) v(xdut.xcore.sa3) v(xdut.xcore.sa4)
+ v(xdut.xcore.sb1) v(xdut.xcore.sb2) v(xdut.xcore.sb3) v(xdut.xcore.sb4)
+ v(xdut.xcore.x1) v(xdut.xcore.x2) v(xdut.xcore.x3) v(xdut.xcore.x4)
+ v(xdut.xcore.xtune_n0) v(xdut.xcore.xtune_n1) v(xdut.xcore.xtune_n2)
+ v(xdut.xcore.xtune_m0) v(xdut.xcore.xtune_m1) v(xdut.xcore.xtune_m2)
run
linearize
let ga1 = v(xdut.ga1)
let ga2 = v(xdut.ga2)
let ga3 = v(xdut.ga3)
let ga4 = v(xdut.ga4)
let gb1 = v(xdut.gb1)
let gb2 = v(xdut.gb2)
let gb3 = v(xdut.gb3)
let gb4 = v(xdut.gb4)
let sa1 = v(xdut.xcore.sa1)
let sa2 = v(xdut.xcore.sa2)
let sa3 = v(xdut.xcore.sa3)
let sa4 = v(xdut.xcore.sa4)
let sb1 = v(xdut.xcore.sb1)
let sb2 = v(xdut.xcore.sb2)
let sb3 = v(xdut.xcore.sb3)
let sb4 = v(xdut.xcore.sb4)
let x1 = v(xdut.xcore.x1)
let x2 = v(xdut.xcore.x2)
let x3 = v(xdut.xcore.x3)
let x4 = v(xdut.xcore.x4)
let n0 = v(xdut.xcore.xtune_n0)
let n1 = v(xdut.xcore.xtune_n1)
let n2 = v(xdut.xcore.xtune_n2)
let m0 = v(xdut.xcore.xtune_m0)
let m1 = v(xdut.xcore.xtune_m1)
let m2 = v(xdut.xcore.xtune_m2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata txstep.dat v(en) v(step) v(level) v(vdd) v(e1) v(p1) v(p2) v(p3) v(t0) v(t1) v(t2)
+ ga1 ga2 ga3 ga4 gb1 gb2 gb3 gb4 sa1 sa2 sa3 sa4 sb1 sb2 sb3 sb4 x1 x2 x3 x4 n0 n1 n2 m0 m1 m2 v(tstop)
.endc

.end
