tumrin_rx start-up from a supply ramp
* ------------------------------------------------------------------
* rxstart.sp  receiver start-up
* ------------------------------------------------------------------

.include ../spice/tumrin_rx.spice
.include ../spice/tumrin_div.spice

.param fck   = 400e6
.param vck   = 0.2
.param tedge = 100p
.param tramp = 10n

.csparam vdd_cs = {vdd}
.csparam fck_cs = {fck}

* supplies
vrx   vdd   0  pwl(0 0 {tramp} {vdd})
vdiv  vddd  0  pwl(0 0 {tramp} {vdd})
ven   en    0  pwl(0 0 {tramp} {vdd})

* clock, 50 ohm a side
vckp  srcp  0  pulse({-vck} {vck} 0 {tedge} {tedge} {0.5/fck-tedge} {1/fck})
vckn  srcn  0  pulse({vck} {-vck} 0 {tedge} {tedge} {0.5/fck-tedge} {1/fck})
rsp   srcp  ckp  50
rsn   srcn  ckn  50

* receiver and its load, with the wire of the top level
xrx   vdd   0  ckp ckn ck ckb  tumrin_rx
xdiv  vddd  0  ck ckb en ens i ib q qb  tumrin_div
cwck  ck    0  6f   $ est. wire, 60 um, receiver to divider
cwckb ckb   0  6f   $ est. wire, 60 um, receiver to divider

.control
set num_threads=1
save v(ck) i(vrx)

* The run pauses at 300 ns and ends there when the clock has already been
* good for 200 ns (over two R_f C_t), and goes on to 1.2 us otherwise, so
* that a late start is still timed.
let tpause = 300e-9
let tgood  = 200e-9
stop when time > $&tpause
tran 10p 1.2u 0 10p uic

let vh    = vdd_cs/2
let tper  = 1/fck_cs
let done  = 0
while done < 1
  let tend = time[length(time)-1]

  * edge counts at vdd/2
  let hi    = v(ck) gt vh
  let np    = length(hi)
  let nrise = floor(mean((hi[1,np-1] - hi[0,np-2]) gt 0.5)*(np-1) + 0.5)
  let nfall = floor(mean((hi[0,np-2] - hi[1,np-1]) gt 0.5)*(np-1) + 0.5)

  * fall index offset against the rises
  let offset = 0
  if nrise > 0 and nfall > 0
    meas tran rise_first when v(ck)=$&vh rise=1
    meas tran fall_first when v(ck)=$&vh fall=1
    if fall_first < rise_first
      let offset = 1
    end
  end

  * Walk back from the last cycle while the period is within 5 % of the
  * input period and the duty within 45 to 55 %. The last good rise is
  * the start. No edge at all leaves the start far beyond the run.
  let start = 1e-4
  let k = nrise - 1
  let good = 1
  if k > 0
    meas tran rise_next when v(ck)=$&vh rise=$&nrise
  end
  while k > 0 and good > 0
    let kf = k + offset
    if kf > nfall
      let good = 0
    else
      meas tran rise_this when v(ck)=$&vh rise=$&k
      meas tran fall_this when v(ck)=$&vh fall=$&kf
      let period = rise_next - rise_this
      let high   = fall_this - rise_this
      if abs(period - tper) > 0.05*tper or high < 0.45*period or high > 0.55*period
        let good = 0
      else
        let start = rise_this
        let rise_next = rise_this
        let k = k - 1
      end
    end
  end

  if tend > 1.1e-6 or start < tend - tgood
    let done = 1
  else
    delete all
    resume
  end
end

* supply power over the last 20 ns
let tfrom = tend - 20e-9
meas tran irx avg i(vrx) from=$&tfrom to=$&tend
let power = -irx*vdd_cs*1e3

let start_ns = start*1e9
let stop_ns  = tend*1e9
echo "rise_count = $&nrise"
echo "start_ns = $&start_ns"
echo "stop_ns = $&stop_ns"
echo "power_mw = $&power"
.endc

.end
