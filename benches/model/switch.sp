switch: on resistance, threshold and off capacitance of the core switches
* ---------------------------------------------------------------------------
* switch.sp: core switches with their gates held static
* ---------------------------------------------------------------------------

.param f_low=10k f_rf=200meg steps=18
.csparam vsup={vdd}
.csparam f_low={f_low}
.csparam f_rf={f_rf}
.csparam steps={steps}

* Device
xcore vddc 0 p1 p2 p3 ga1 ga2 ga3 ga4 gb1 gb2 gb3 gb4 t2 t1 t0 tumrin_core

* Supply of the last driver stages, which the threshold sweep moves
vddc vddc 0 {vdd}

* Gate inputs, every switch off. The last stage inverts, so a low input
* turns its switch on.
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

* Ports held, one of them driven at a time. P1 and P2 sit 1 mV either side
* of 0 V, because an off switch with exactly 0 V across it takes its
* capacitances from whichever side the solution leaves a few 1e-19 V higher,
* which differed from path to path.
vp1 p1 0 dc 1m ac 0
vp2 p2 0 dc -1m ac 0
vp3 p3 0 dc 0 ac 0

* Initial guess for the gates. At ff_cold every operating point otherwise
* fell back to source stepping, which made the deck ten times slower.
.nodeset v(xcore.sa1)=0 v(xcore.sa2)=0 v(xcore.sa3)=0 v(xcore.sa4)=0
+ v(xcore.sb1)=0 v(xcore.sb2)=0 v(xcore.sb3)=0 v(xcore.sb4)=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set appendwrite
option numdgt=10

* ---- Threshold sweep ----
* One path at a time, both its switches on, P1 driven and P2 held. The
* path capacitor carries almost nothing at f_low, so the current through
* vp2 is the path's own.
alter vp1 acmag=1
foreach path 1 2 3 4
  alter vga$path dc=0
  alter vgb$path dc=0
  let step = 0
  while step <= steps
    alter vddc dc=$&vsup*$&step/$&steps
    op
    let path_on = $path
    wrdata sweep_op.txt path_on v(vddc) v(xcore.sa$path) v(xcore.sb$path)
    ac lin 1 $&f_low $&f_low
    let path_on = $path
    wrdata sweep_ac.txt path_on v(p1) v(p2) i(vp1) i(vp2) v(xcore.x1) v(xcore.x2) v(xcore.x3) v(xcore.x4)
    let step = step + 1
  end
  alter vga$path dc=$&vsup
  alter vgb$path dc=$&vsup
end
alter vddc dc=$&vsup
alter vp1 acmag=0

* ---- Off capacitance ----
* With every switch off, and then with the far switch of one path on, so
* that only X k moves between the two runs. The change in the current
* into the sensed port over the change at X k is that switch's off
* capacitance.
foreach drive 1 2
  alter vp$drive acmag=1
  ac lin 1 $&f_rf $&f_rf
  let drive = $drive
  let on_a = 0
  let on_b = 0
  wrdata offcap.txt drive on_a on_b v(p1) v(p2) v(p3) i(vp1) i(vp2) i(vp3) v(xcore.x1) v(xcore.x2) v(xcore.x3) v(xcore.x4)
  foreach path 1 2 3 4
    if $drive = 1
      alter vga$path dc=0
    else
      alter vgb$path dc=0
    end
    ac lin 1 $&f_rf $&f_rf
    let drive = $drive
    let on_a = $path*(2 - $drive)
    let on_b = $path*($drive - 1)
    wrdata offcap.txt drive on_a on_b v(p1) v(p2) v(p3) i(vp1) i(vp2) i(vp3) v(xcore.x1) v(xcore.x2) v(xcore.x3) v(xcore.x4)
    alter vga$path dc=$&vsup
    alter vgb$path dc=$&vsup
  end
  alter vp$drive acmag=0
end
.endc

.end
