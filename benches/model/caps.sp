caps: path, node and tuning-bank capacitance of the core
* ---------------------------------------------------------------------------
* caps.sp: core capacitances with the switches held open
* ---------------------------------------------------------------------------

.param f_rf=200meg
.csparam vsup={vdd}
.csparam f_rf={f_rf}

* Device
xcore vdd 0 p1 p2 p3 ga1 ga2 ga3 ga4 gb1 gb2 gb3 gb4 t2 t1 t0 tumrin_core
vdd vdd 0 {vdd}

* Gate inputs high, so every switch is off
vga1 ga1 0 {vdd}
vga2 ga2 0 {vdd}
vga3 ga3 0 {vdd}
vga4 ga4 0 {vdd}
vgb1 gb1 0 {vdd}
vgb2 gb2 0 {vdd}
vgb3 gb3 0 {vdd}
vgb4 gb4 0 {vdd}
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* Ports held, P3 driven. P1 and P2 sit 1 mV either side
* of 0 V, because an off switch with exactly 0 V across it takes its
* capacitances from whichever side the solution leaves a few 1e-19 V higher,
* which differed from path to path.
vp1 p1 0 dc 1m ac 0
vp2 p2 0 dc -1m ac 0
vp3 p3 0 dc 0 ac 1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set appendwrite
option numdgt=10

* ---- Every switch and bit off ----
ac lin 1 $&f_rf $&f_rf
let on_a = 0
let code = 0
wrdata caps.txt on_a code v(p1) v(p2) v(p3) i(vp1) i(vp2) i(vp3) v(xcore.x1) v(xcore.x2) v(xcore.x3) v(xcore.x4) v(xcore.xtune_n0) v(xcore.xtune_n1) v(xcore.xtune_n2)

* ---- Path capacitors ----
* Switch A k on ties X k to the held P1, so that only X k moves
foreach path 1 2 3 4
  alter vga$path dc=0
  ac lin 1 $&f_rf $&f_rf
  let on_a = $path
  let code = 0
  wrdata caps.txt on_a code v(p1) v(p2) v(p3) i(vp1) i(vp2) i(vp3) v(xcore.x1) v(xcore.x2) v(xcore.x3) v(xcore.x4) v(xcore.xtune_n0) v(xcore.xtune_n1) v(xcore.xtune_n2)
  alter vga$path dc=$&vsup
end

* ---- Tuning bank, one bit at a time ----
foreach bit 0 1 2
  alter vt$bit dc=$&vsup
  ac lin 1 $&f_rf $&f_rf
  let on_a = 0
  let code = 2^$bit
  wrdata caps.txt on_a code v(p1) v(p2) v(p3) i(vp1) i(vp2) i(vp3) v(xcore.x1) v(xcore.x2) v(xcore.x3) v(xcore.x4) v(xcore.xtune_n0) v(xcore.xtune_n1) v(xcore.xtune_n2)
  alter vt$bit dc=0
end
.endc

.end
