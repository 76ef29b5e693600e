gates: switch-gate timing of the clock path and core, ports idle
* ---------------------------------------------------------------------------
* gates.sp: rise and fall times of the eight switch gates
* ---------------------------------------------------------------------------
* The including script sets flo.

.param t_en=10n t_dis=1 t_ckon=1n t_ckoff=1
* The drawn IP's first gate edge comes up to 14 ns after EN at ss_cold, so
* the record runs to 50 ns to hold a whole period of switching before the
* steady window.
.param t_stop=50n
.include ../fixture.spice

vdd vdd 0 {vdd}
v1 e1 0 0
v3 e3 0 0
vtstop tstop 0 {t_stop}

.tran 10p {t_stop}

.control
set num_threads=1
save v(en) v(vdd) v(tstop) v(xdut.xcore.sa1) v(xdut.xcore.sa2) v(xdut.xcore.sa3) v(xdut.xcore.sa4)
+ v(xdut.xcore.sb1) v(xdut.xcore.sb2) v(xdut.xcore.sb3) v(xdut.xcore.sb4)
run
linearize v(en) v(vdd) v(tstop) v(xdut.xcore.sa1) v(xdut.xcore.sa2) v(xdut.xcore.sa3) v(xdut.xcore.sa4)
+ v(xdut.xcore.sb1) v(xdut.xcore.sb2) v(xdut.xcore.sb3) v(xdut.xcore.sb4)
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
wrdata gates.dat v(en) v(vdd) v(tstop) gate_a1 gate_a2 gate_a3 gate_a4 gate_b1 gate_b2 gate_b3 gate_b4
.endc

.end
