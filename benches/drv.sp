drv: gap, overlap and edges at the eight switch gates
* ---------------------------------------------------------------------------
* drv.sp: switch-gate timing testbench, ports idle
* ---------------------------------------------------------------------------

.param t_en=20n t_dis=1 t_ckon=1n t_ckoff=1
.param t_stop=60n
.include fixture.spice

* A mismatch sample (MC_MM_SWITCH = 1, which the sign-off header sets for
* sampled runs alone) runs a short timeline: EN at 10 ns and the stop at
* 45 ns, so that the 20 ns steady window opens 12.5 ns after EN in place of
* 17.5 ns. These lines follow fixture.spice, because ngspice keeps the last
* value of a parameter.
.param t_en={MC_MM_SWITCH > 0.5 ? 10n : 20n}
.param t_stop={MC_MM_SWITCH > 0.5 ? 45n : 60n}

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
wrdata drv.dat v(en) v(vdd) v(tstop) gate_a1 gate_a2 gate_a3 gate_a4 gate_b1 gate_b2 gate_b3 gate_b4
.endc

.end
