Tumrin driver chain skew testbench
* ---------------------------------------------------------------------------
* drvskew.sp: phase input to switch gate delay of the eight chains
* ---------------------------------------------------------------------------

.include ../spice/tumrin_core.spice

.param t_start = 1n
.param t_q     = {0.25/flo}
.param t_edge  = 100p
.param t_stop  = {t_start + 3/flo + 1n}

* ------------------------------------------------------------
* Supply and phases
* ------------------------------------------------------------
vdd     vdd  0  {vdd}

* 25 % phases in order, 50 % to 50 % wide, one quarter apart
vph1    ph1  0  pulse(0 {vdd} {t_start + 0*t_q} {t_edge} {t_edge} {t_q - t_edge} {1/flo})
vph2    ph2  0  pulse(0 {vdd} {t_start + 1*t_q} {t_edge} {t_edge} {t_q - t_edge} {1/flo})
vph3    ph3  0  pulse(0 {vdd} {t_start + 2*t_q} {t_edge} {t_edge} {t_q - t_edge} {1/flo})
vph4    ph4  0  pulse(0 {vdd} {t_start + 3*t_q} {t_edge} {t_edge} {t_q - t_edge} {1/flo})

* ------------------------------------------------------------
* Chains into the core's last stages and switches
* ------------------------------------------------------------
xdrv    vdd 0 ph1 ph2 ph3 ph4 ga1 ga2 ga3 ga4 gb1 gb2 gb3 gb4 tumrin_drv
xcore   vdd 0 p1 p2 p3 ga1 ga2 ga3 ga4 gb1 gb2 gb3 gb4 t2 t1 t0 tumrin_core

* Ports, 50 ohm each, and the nominal code
r1      p1   0  50
r2      p2   0  50
r3      p3   0  50
vt2     t2   0  0
vt1     t1   0  0
vt0     t0   0  0

.tran 2p {t_stop}

.control
set num_threads=1
save v(vdd) v(ph1) v(ph2) v(ph3) v(ph4)
+ v(xcore.sa1) v(xcore.sa2) v(xcore.sa3) v(xcore.sa4)
+ v(xcore.sb1) v(xcore.sb2) v(xcore.sb3) v(xcore.sb4)
run

let fails = 0
let vs = -1
meas tran vs find v(vdd) at=1n
if vs < 0
  let fails = fails + 1
  let vs = 1.8
end
let vh = vs/2

* ------------------------------------------------------------
* Delays on the third period, after two whole periods
* ------------------------------------------------------------
* Bank A chain k takes PHk, bank B chain k takes PH(k-1). The chain
* and the last stage make four inversions, so each gate follows its phase.
let rises = vector(8)
let falls = vector(8)
let k = 0
foreach gate sa1 sa2 sa3 sa4 sb1 sb2 sb3 sb4
  if k = 0 | k = 5
    set phase = ph1
  end
  if k = 1 | k = 6
    set phase = ph2
  end
  if k = 2 | k = 7
    set phase = ph3
  end
  if k = 3 | k = 4
    set phase = ph4
  end
  let dr = -1
  meas tran dr trig v($phase) val=$&vh rise=3 targ v(xcore.$gate) val=$&vh rise=3
  let df = -1
  meas tran df trig v($phase) val=$&vh fall=3 targ v(xcore.$gate) val=$&vh fall=3
  if dr < 0 | df < 0
    let fails = fails + 1
  end
  let rises[k] = dr
  let falls[k] = df
  let k = k + 1
end

* ------------------------------------------------------------
* Figures
* ------------------------------------------------------------
let rise_skew = vecmax(rises) - vecmin(rises)
let fall_skew = vecmax(falls) - vecmin(falls)
let skew = rise_skew
if fall_skew > skew
  let skew = fall_skew
end
let skew_ps = skew*1e12
let rise_skew_ps = rise_skew*1e12
let fall_skew_ps = fall_skew*1e12
let rise_ps = vecmax(rises)*1e12
let fall_ps = vecmax(falls)*1e12
echo "meas_failures = $&fails"
if fails = 0
  echo "skew_ps = $&skew_ps"
  echo "rise_skew_ps = $&rise_skew_ps"
  echo "fall_skew_ps = $&fall_skew_ps"
  echo "rise_delay_ps = $&rise_ps"
  echo "fall_delay_ps = $&fall_ps"
end
.endc

.end
