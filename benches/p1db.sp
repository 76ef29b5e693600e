p1db: port 1 to 3 compression from a stepped tone
* ---------------------------------------------------------------------------
* p1db.sp: compression testbench, P1 tone stepped by 2 dB
* ---------------------------------------------------------------------------

.param t_en=20n t_dis=1 t_ckon=1n t_ckoff=1
.param t_stop=460n
.include fixture.spice

vdd vdd 0 {vdd}

* Nine steps of 40 ns from -10 dBm, index held in step
vstep step 0 pwl(0 0 140n 0 140.1n 1 180n 1 180.1n 2 220n 2 220.1n 3 260n 3 260.1n 4
+ 300n 4 300.1n 5 340n 5 340.1n 6 380n 6 380.1n 7 420n 7 420.1n 8)
b1 e1 0 v = sqrt(8*50*1m*pow(10, (-10+2*v(step))/10))*sin(2*pi*{ratio*flo}*time)
v3 e3 0 0
vtstop tstop 0 {t_stop}

.tran 20p {t_stop} 0 100p

.control
set num_threads=1
save v(en) v(step) v(e1) v(p3) v(tstop)
run
linearize v(en) v(step) v(e1) v(p3) v(tstop)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata p1db.dat v(en) v(step) v(e1) v(p3) v(tstop)
.endc

.end
