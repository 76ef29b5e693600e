ckstop: clock stopped for 200 ns with EN high, then restarted
* ---------------------------------------------------------------------------
* ckstop.sp: clock-loss testbench, port 1 tone
* ---------------------------------------------------------------------------

* The clock stops in the middle of a CK high half and returns 200 ns later.
* The fixture gates the clock once, so the control block gives vckon the
* returning edge before the run.
.param t_en=20n t_dis=1 t_ckon=1n
.param t_ckoff={40.25/(2*flo)} t_back={t_ckoff+200n} t_stop={t_back+110n}
.param tone_emf=0.1          $ -16 dBm available, as in tx
.csparam t_ckon={t_ckon}
.csparam t_ckoff={t_ckoff}
.csparam t_back={t_back}
.include fixture.spice

vdd vdd 0 {vdd}
b1 e1 0 v = {tone_emf}*sin(2*pi*{ratio*flo}*time)
v3 e3 0 0

* Stop time written into the record, so that a record cut short is seen
vtstop tstop 0 {t_stop}

.tran 20p {t_stop} 0 100p

.control
set num_threads=1
let t_on = t_ckon + 100p
let t_off = t_ckoff + 100p
let t_on2 = t_back + 100p
alter @vckon[pwl] = [ 0 0 $&t_ckon 0 $&t_on 1 $&t_ckoff 1 $&t_off 0 $&t_back 0 $&t_on2 1 ]
save v(en) v(ckon) v(xdut.ck) v(e1) v(p2) v(p3) v(tstop) v(xdut.xcore.sa1) v(xdut.xcore.sa2) v(xdut.xcore.sa3) v(xdut.xcore.sa4)
+ v(xdut.xcore.sb1) v(xdut.xcore.sb2) v(xdut.xcore.sb3) v(xdut.xcore.sb4)
run
linearize v(en) v(ckon) v(xdut.ck) v(e1) v(p2) v(p3) v(tstop) v(xdut.xcore.sa1) v(xdut.xcore.sa2) v(xdut.xcore.sa3) v(xdut.xcore.sa4)
+ v(xdut.xcore.sb1) v(xdut.xcore.sb2) v(xdut.xcore.sb3) v(xdut.xcore.sb4)
let ck = v(xdut.ck)
let gate_a1 = v(xdut.xcore.sa1)
let gate_a2 = v(xdut.xcore.sa2)
let gate_a3 = v(xdut.xcore.sa3)
let gate_a4 = v(xdut.xcore.sa4)
let gate_b1 = v(xdut.xcore.sb1)
let gate_b2 = v(xdut.xcore.sb2)
let gate_b3 = v(xdut.xcore.sb3)
let gate_b4 = v(xdut.xcore.sb4)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ckstop.dat v(en) v(ckon) ck v(e1) v(p2) v(p3) v(tstop) gate_a1 gate_a2 gate_a3 gate_a4 gate_b1 gate_b2 gate_b3 gate_b4
.endc

.end
