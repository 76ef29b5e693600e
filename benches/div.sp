Tumrin divider and phase generator testbench
* ------------------------------------------------------------
* div.sp: divider, synchroniser and phase generator bench
* ------------------------------------------------------------

.include ../spice/tumrin_div.spice
.include ../spice/tumrin_phgen.spice
.include ../spice/tumrin_drv.spice

.param tck   = {0.5/flo}
.param ten   = 10n
.param tstop = {ten + 12/flo}

* ------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------
vdiv    vdd_div  0  {vdd}
vph     vdd_ph   0  {vdd}
vload   vdd_ld   0  {vdd}

* flo read back by the measures
vflo    flo_ref  0  {flo}

* differential clock at 2 flo, 50 ohm a side, 100 ps edges
vckp    ckp_src  0  pulse(0 {vdd} {0.25*tck} 100p 100p {0.5*tck-100p} {tck})
vckn    ckn_src  0  pulse({vdd} 0 {0.25*tck} 100p 100p {0.5*tck-100p} {tck})
rckp    ckp_src  ck   50
rckn    ckn_src  ckb  50

ven     en_src   0  pulse(0 {vdd} {ten} 100p 100p 1 2)
ren     en_src   en   50

* ------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------
xdiv    vdd_div 0 ck ckb en ens i ib q qb           tumrin_div
xph     vdd_ph  0 i ib q qb en ens ph1 ph2 ph3 ph4  tumrin_phgen

* ------------------------------------------------------------
* Phase loads
* ------------------------------------------------------------
* The driver chains with their outputs open, and for each phase the top
* cell's run from the phase generator to the drivers (est. 150 um)
xdrv    vdd_ld 0 ph1 ph2 ph3 ph4 ga1 ga2 ga3 ga4 gb1 gb2 gb3 gb4  tumrin_drv
cwph1   ph1  0  15f
cwph2   ph2  0  15f
cwph3   ph3  0  15f
cwph4   ph4  0  15f

* Steps of up to 10 ps. Against 2 ps, iq_err_deg moved by 0.001 deg or less
* and the phase gaps by 0.3 ps or less at the four corners, in a third of
* the time; the start-up overlap, a peak, moved by up to 50 mV.
.tran 2p {tstop} 0 10p

.control
set num_threads=1
save v(en) v(ens) v(i) v(q) v(ph1) v(ph2) v(ph3) v(ph4) v(vdd_div) v(flo_ref) i(vdiv) i(vph)
run

let fails = 0

* ------------------------------------------------------------
* Period and threshold
* ------------------------------------------------------------
let flo_v = -1
meas tran flo_v find v(flo_ref) at=1n
let vs = -1
meas tran vs find v(vdd_div) at=1n
if flo_v < 0 | vs < 0
  let fails = fails + 1
  let flo_v = 1
  let vs = 1.8
end
let tlo = 1/flo_v
let vh = vs/2
let tend = time[length(time)-1]

* ------------------------------------------------------------
* Steady state over four periods
* ------------------------------------------------------------
* The windows end two and a half periods before the stop, so that a Q
* that leads I in place of lagging it still has its edges in the record.
let iq_err = 0
let di_sum = 0
let dq_sum = 0
let gap_min = 1
let gap_max = -1
let j = 0
while j < 4
  let tx = tend - (6.5 - j)*tlo

  * I and Q edges
  let ti = -1
  meas tran ti when v(i)=$&vh rise=1 td=$&tx
  let tif = -1
  meas tran tif when v(i)=$&vh fall=1 td=$&ti
  let tin = -1
  meas tran tin when v(i)=$&vh rise=1 td=$&tif
  let tq = -1
  meas tran tq when v(q)=$&vh rise=1 td=$&ti
  let tqf = -1
  meas tran tqf when v(q)=$&vh fall=1 td=$&tq
  let tqn = -1
  meas tran tqn when v(q)=$&vh rise=1 td=$&tqf
  if ti < 0 | tif < 0 | tin < 0 | tq < 0 | tqf < 0 | tqn < 0
    let fails = fails + 1
  else
    let err = abs((tq - ti)/tlo*360 - 90)
    if err > iq_err
      let iq_err = err
    end
    let di_sum = di_sum + (tif - ti)/(tin - ti)*100
    let dq_sum = dq_sum + (tqf - tq)/(tqn - tq)*100
  end

  * gaps from the fall of one phase to the rise of the next
  let r2 = -1
  meas tran r2 when v(ph2)=$&vh rise=1 td=$&tx
  let tback = r2 - tlo/8
  let f1 = -1
  meas tran f1 when v(ph1)=$&vh fall=1 td=$&tback
  let r3 = -1
  meas tran r3 when v(ph3)=$&vh rise=1 td=$&tx
  let tback = r3 - tlo/8
  let f2 = -1
  meas tran f2 when v(ph2)=$&vh fall=1 td=$&tback
  let r4 = -1
  meas tran r4 when v(ph4)=$&vh rise=1 td=$&tx
  let tback = r4 - tlo/8
  let f3 = -1
  meas tran f3 when v(ph3)=$&vh fall=1 td=$&tback
  let r1 = -1
  meas tran r1 when v(ph1)=$&vh rise=1 td=$&tx
  let tback = r1 - tlo/8
  let f4 = -1
  meas tran f4 when v(ph4)=$&vh fall=1 td=$&tback
  if r1 < 0 | r2 < 0 | r3 < 0 | r4 < 0 | f1 < 0 | f2 < 0 | f3 < 0 | f4 < 0
    let fails = fails + 1
  else
    let gaps = vector(4)
    let gaps[0] = r2 - f1
    let gaps[1] = r3 - f2
    let gaps[2] = r4 - f3
    let gaps[3] = r1 - f4
    if vecmin(gaps) < gap_min
      let gap_min = vecmin(gaps)
    end
    if vecmax(gaps) > gap_max
      let gap_max = vecmax(gaps)
    end
  end

  let j = j + 1
end

* ------------------------------------------------------------
* Start-up after EN rises
* ------------------------------------------------------------
let t_en = -1
meas tran t_en when v(en)=$&vh rise=1
let t_ens = -1
meas tran t_ens when v(ens)=$&vh rise=1
let rise = vector(4)
let fall = vector(4)
let k = 0
foreach name ph1 ph2 ph3 ph4
  let tr = -1
  meas tran tr when v($name)=$&vh rise=1 td=$&t_en
  let tf = -1
  meas tran tf when v($name)=$&vh fall=1 td=$&tr
  if t_en < 0 | tr < 0 | tf < 0
    let fails = fails + 1
  end
  let rise[k] = tr
  let fall[k] = tf
  let k = k + 1
end
let first = 0
let k = 1
while k < 4
  if rise[k] < rise[first]
    let first = k
  end
  let k = k + 1
end
let first_width = (fall[first] - rise[first])/(tlo/4)*100

* highest level two adjacent phases reach together, up to two periods
* after the first phase
let t_su = rise[first] + 2*tlo
let o12 = (v(ph1) + v(ph2) - abs(v(ph1) - v(ph2)))/2
let o23 = (v(ph2) + v(ph3) - abs(v(ph2) - v(ph3)))/2
let o34 = (v(ph3) + v(ph4) - abs(v(ph3) - v(ph4)))/2
let o41 = (v(ph4) + v(ph1) - abs(v(ph4) - v(ph1)))/2
let ovl = 0
foreach pair o12 o23 o34 o41
  let m = -1
  meas tran m max $pair from=$&t_en to=$&t_su
  if m < -0.5
    let fails = fails + 1
  end
  if m > ovl
    let ovl = m
  end
end

let first_ok = 0
if abs(first_width - 100) <= 10 & ovl < 0.55
  let first_ok = 1
end

* ------------------------------------------------------------
* Supply power over the last four periods
* ------------------------------------------------------------
let tp = tend - 4*tlo
let idiv = 1
meas tran idiv avg i(vdiv) from=$&tp to=$&tend
let iph = 1
meas tran iph avg i(vph) from=$&tp to=$&tend
if idiv > 0.5 | iph > 0.5
  let fails = fails + 1
end

* ------------------------------------------------------------
* Figures
* ------------------------------------------------------------
let i_duty = di_sum/4
let q_duty = dq_sum/4
let gap_ps = gap_min*1e12
let gap_max_ps = gap_max*1e12
let first_phase = first + 1
let ens_delay_ns = (t_ens - t_en)*1e9
let div_power_mw = -idiv*vs*1e3
let ph_power_mw = -iph*vs*1e3
echo "meas_failures = $&fails"
if fails = 0
  echo "iq_err_deg = $&iq_err"
  echo "i_duty_pct = $&i_duty"
  echo "q_duty_pct = $&q_duty"
  echo "gap_ps = $&gap_ps"
  echo "gap_max_ps = $&gap_max_ps"
  echo "first_ok = $&first_ok"
  echo "first_phase = $&first_phase"
  echo "first_width_pct = $&first_width"
  echo "startup_overlap_v = $&ovl"
  echo "ens_delay_ns = $&ens_delay_ns"
  echo "div_power_mw = $&div_power_mw"
  echo "ph_power_mw = $&ph_power_mw"
end
.endc

.end
