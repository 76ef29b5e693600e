tumrin_div clock-loss guard: trip time and hold at the slowest clock
* ------------------------------------------------------------------
* guard.sp  receiver, divider and guard with the clock stopped twice
* ------------------------------------------------------------------

.include ../spice/tumrin_rx.spice
.include ../spice/tumrin_div.spice

* The rows set the input rate fck and the peak vck a side.
.param tedge = 100p
.param ten   = 5n

* Stops in the middle of an input high half (CK left high) and of a low
* half (CK left low), each 70 ns, so that a guard that never trips reads
* past the 50 ns limit.
.param tstop1 = {20.25/fck}
.param thold  = 70n
.param tback  = {tstop1 + thold}
.param tstop2 = {(floor((tback + 40n)*fck) + 0.75)/fck}
.param tend   = {tstop2 + thold}

.csparam vdd_cs    = {vdd}
.csparam fck_cs    = {fck}
.csparam ten_cs    = {ten}
.csparam tstop1_cs = {tstop1}
.csparam tback_cs  = {tback}
.csparam tstop2_cs = {tstop2}
.csparam tend_cs   = {tend}

* supplies
vrx   vdd   0  {vdd}
vdiv  vddd  0  {vdd}

* The divider is held cleared through the operating point and released
* at ten, so that no latch starts from a metastable solution.
ven   en    0  pwl(0 0 {ten} 0 {ten+tedge} {vdd})

* clock, 50 ohm a side, gated by ckon
vckon ckon  0  pwl(0 1 {tstop1} 1 {tstop1+tedge} 0 {tback} 0 {tback+tedge} 1
+                  {tstop2} 1 {tstop2+tedge} 0)
vckw  ckw   0  pulse(-1 1 0 {tedge} {tedge} {0.5/fck-tedge} {1/fck})
bckp  srcp  0  v = {vck}*v(ckon)*v(ckw)
bckn  srcn  0  v = -{vck}*v(ckon)*v(ckw)
rsp   srcp  ckp  50
rsn   srcn  ckn  50

* receiver and its load, with the wire of the top level
xrx   vdd   0  ckp ckn ck ckb  tumrin_rx
xdiv  vddd  0  ck ckb en ens i ib q qb  tumrin_div
cwck  ck    0  6f   $ est. wire, 60 um, receiver to divider
cwckb ckb   0  6f   $ est. wire, 60 um, receiver to divider

.control
set num_threads=1
save v(ck) v(ens) v(xdiv.xguard.ta) v(xdiv.xguard.tb)
tran 20p $&tend_cs 0 20p

let vh    = vdd_cs/2
let tper  = 1/fck_cs
let fails = 0

* ------------------------------------------------------------------
* Hold with the clock running
* ------------------------------------------------------------------
* From ENS's first rise, which the receiver's start from its operating
* point can delay, to the first stop. The window must hold ten periods,
* and any trip in it shows as a low ENS.
let t_up = -1
meas tran t_up when v(ens)=$&vh rise=1 td=$&ten_cs
let thold_from = t_up + 0.5n
let thold_last = tstop1_cs - 10*tper
if t_up < 0 | thold_from > thold_last
  let fails = fails + 1
  let thold_from = ten_cs
end
let ens_min = -100
meas tran ens_min min v(ens) from=$&thold_from to=$&tstop1_cs
let timer = (v(xdiv.xguard.ta) + v(xdiv.xguard.tb) + abs(v(xdiv.xguard.ta) - v(xdiv.xguard.tb)))/2
let timer_max = -100
meas tran timer_max max timer from=$&thold_from to=$&tstop1_cs
if ens_min < -50 | timer_max < -50
  let fails = fails + 1
end

* ------------------------------------------------------------------
* Trip after each stop
* ------------------------------------------------------------------
* From the last CK edge to ENS below 0.1 V, read from the samples so that
* a guard that never trips reads as the whole stop, past the limit, in
* place of a failed measure.
let trip = vector(2)
let level = vector(2)
let k = 0
while k < 2
  if k = 0
    let t_from = tstop1_cs
    let t_to = tback_cs
  else
    let t_from = tstop2_cs
    let t_to = tend_cs
  end
  let low = (time gt t_from) * (v(ens) lt 0.1)
  let t_low = vecmin(time + 1e3*(1 - low))
  if t_low > t_to
    let t_low = t_to
  end
  let t_search = t_from - tper
  let t_edge = -1
  meas tran t_edge when v(ck)=$&vh cross=last from=$&t_search to=$&t_low
  if t_edge < t_search
    let fails = fails + 1
  end
  let trip[k] = t_low - t_edge
  let t_level = t_low - 1n
  let ck_level = -100
  meas tran ck_level find v(ck) at=$&t_level
  if ck_level < -50
    let fails = fails + 1
  end
  let level[k] = ck_level
  let k = k + 1
end

* ------------------------------------------------------------------
* Restart after the first stop
* ------------------------------------------------------------------
* Read only where ENS fell in the first stop
let high = (time gt tback_cs) * (v(ens) gt vh)
let t_ens = vecmin(time + 1e3*(1 - high))
let ens_back = 1e3
meas tran ens_back find v(ens) at=$&tback_cs
let rearmed = 0
if ens_back < 0.1 & t_ens < tstop2_cs
  let rearmed = 1
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
let trip_ns = vecmax(trip)*1e9
let trip_high_ns = trip[0]*1e9
let trip_low_ns = trip[1]*1e9
let ck_high_v = level[0]
let ck_low_v = level[1]
let rearm_ns = (t_ens - tback_cs)*1e9
echo "meas_failures = $&fails"
if fails = 0
  echo "hold_ens_min_v = $&ens_min"
  echo "hold_timer_max_v = $&timer_max"
  echo "trip_ns = $&trip_ns"
  echo "trip_ck_high_ns = $&trip_high_ns"
  echo "trip_ck_low_ns = $&trip_low_ns"
  echo "stop_ck_high_v = $&ck_high_v"
  echo "stop_ck_low_v = $&ck_low_v"
end
if rearmed = 1
  echo "rearm_ns = $&rearm_ns"
end
.endc

.end
