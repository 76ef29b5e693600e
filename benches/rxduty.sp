tumrin_rx clock duty at the divider, supply already up
* ------------------------------------------------------------------
* rxduty.sp  receiver duty in steady state
* ------------------------------------------------------------------

.include ../spice/tumrin_rx.spice
.include ../spice/tumrin_div.spice

* The rows set the input rate fck and the peak vck a side.
.param tedge = 100p
.param ten   = 5n

* The clock starts halfway up an edge, so that the operating point sees
* both inputs at their mean and the coupling capacitors start at their
* clocked charge. The bias nodes then settle from their small rectified
* shift alone (time constants near 45 ns at 0.2 V and 75 ns at 0.6 V), and
* the run grows with vck, from 300 ns at 0.2 V to 400 ns at 0.6 V.
.param tstop = {300n + 250n*(vck - 0.2)}

.csparam vdd_cs   = {vdd}
.csparam fck_cs   = {fck}
.csparam tstop_cs = {tstop}

* supplies
vrx   vdd   0  {vdd}
vdiv  vddd  0  {vdd}

* The divider is held cleared through the operating point and released
* at ten, so that no latch starts from a metastable solution.
ven   en    0  pwl(0 0 {ten} 0 {ten+tedge} {vdd})

* clock, 50 ohm a side
vckp  srcp  0  pulse({-vck} {vck} {-tedge/2} {tedge} {tedge} {0.5/fck-tedge} {1/fck})
vckn  srcn  0  pulse({vck} {-vck} {-tedge/2} {tedge} {tedge} {0.5/fck-tedge} {1/fck})
rsp   srcp  ckp  50
rsn   srcn  ckn  50

* receiver and its load, with the wire of the top level
xrx   vdd   0  ckp ckn ck ckb  tumrin_rx
xdiv  vddd  0  ck ckb en ens i ib q qb  tumrin_div
cwck  ck    0  6f   $ est. wire, 60 um, receiver to divider
cwckb ckb   0  6f   $ est. wire, 60 um, receiver to divider

.control
set num_threads=1
save v(ck) v(ckb) v(i)
* Steps of up to 20 ps. Against 10 ps the duty moved by 0.042 % or less
* (17 cases at the four corners) in about 60 % of the time; at tt and
* 600 MHz 5 ps gave 50.140 %, 10 ps 50.134 % and 20 ps 50.092 %.
tran 10p $&tstop_cs 0 20p

let vh   = vdd_cs/2
let tper = 1/fck_cs
let tend = time[length(time)-1]

* ------------------------------------------------------------------
* Duty over the last 100 ns
* ------------------------------------------------------------------
* Whole periods from the first CK rise in the window. Each high time is
* measured on its own and summed, because a measured time keeps only
* seven digits (0.3 ps at 300 ns).
let ncycle = floor(100e-9/tper)
let tfrom  = tend - (ncycle + 1)*tper
let hsum   = 0
let k      = 1
let ok     = 1
while k <= ncycle
  let rise_this = -1
  let fall_this = -1
  let rise_next = -1
  meas tran rise_this when v(ck)=$&vh rise=$&k td=$&tfrom
  meas tran fall_this when v(ck)=$&vh fall=1 td=$&rise_this
  meas tran rise_next when v(ck)=$&vh rise=1 td=$&fall_this
  if rise_this < 0 or fall_this < rise_this or rise_next < fall_this
    let ok = 0
  else
    let hsum = hsum + (fall_this - rise_this)
  end
  if k eq 1
    let first = rise_this
  end
  let last = rise_next
  let k = k + 1
end

* The span must hold exactly ncycle input periods, which also proves
* that CK follows the input edge for edge.
let span = last - first
let periods = span/tper
let duty = 0
if ok > 0 and abs(periods - ncycle) < 0.01
  let duty = 100*hsum/span
end

* ------------------------------------------------------------------
* Divider toggle
* ------------------------------------------------------------------
* The span between the first and the last I rise in the window, over
* the number of CK periods it should hold, is exactly 2 while the
* divider toggles on every CK rise.
let nhalf   = floor(ncycle/2)
let i_first = -1
let i_last  = -1
meas tran i_first when v(i)=$&vh rise=1 td=$&first
meas tran i_last when v(i)=$&vh rise=$&nhalf td=$&first
let div_ratio = 0
if i_first > 0 and i_last > i_first
  let div_ratio = (i_last - i_first)/((nhalf - 1)*tper)
end

echo "periods = $&periods"
echo "duty_pct = $&duty"
echo "div_ratio = $&div_ratio"
.endc

.end
