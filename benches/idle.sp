idle: switches open with EN low, and no clock edges from a static input
* ---------------------------------------------------------------------------
* idle.sp: power-up, stopped clock and static clock testbench
* ---------------------------------------------------------------------------

* Power-up with EN low and no clock, a run from 100 ns, the clock stopped
* at 150 ns before EN falls at 170 ns, then 1 us of static clock
.param t_en=100n t_dis=170n t_ckon=100n t_ckoff=150n
.param t_stop=1200n
.include fixture.spice

vdd vdd 0 pwl(0 0 10n {vdd})
v1 e1 0 0
v3 e3 0 0
vtstop tstop 0 {t_stop}

.tran 50p {t_stop} 0 200p uic

.control
set num_threads=1
save v(en) v(vdd) v(ckon) v(tstop) v(xdut.ck) v(xdut.ens) v(xdut.xcore.sa1) v(xdut.xcore.sa2) v(xdut.xcore.sa3) v(xdut.xcore.sa4)
+ v(xdut.xcore.sb1) v(xdut.xcore.sb2) v(xdut.xcore.sb3) v(xdut.xcore.sb4)
run
linearize v(en) v(vdd) v(ckon) v(tstop) v(xdut.ck) v(xdut.ens) v(xdut.xcore.sa1) v(xdut.xcore.sa2) v(xdut.xcore.sa3) v(xdut.xcore.sa4)
+ v(xdut.xcore.sb1) v(xdut.xcore.sb2) v(xdut.xcore.sb3) v(xdut.xcore.sb4)
let ck = v(xdut.ck)
let ens = v(xdut.ens)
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
wrdata idle.dat v(en) v(vdd) v(ckon) v(tstop) ck ens gate_a1 gate_a2 gate_a3 gate_a4 gate_b1 gate_b2 gate_b3 gate_b4
.endc

.end
