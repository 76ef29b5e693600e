tumrin_rx self-bias loop gain in the common and the differential mode
* ------------------------------------------------------------------
* rxloop.sp  receiver loop gain and oscillation bound
* ------------------------------------------------------------------

.include ../spice/tumrin_div.spice

.param fprobe = 1e6

.csparam fprobe_cs = {fprobe}

* supplies
vrx   vdd   0  {vdd}
vdiv  vddd  0  {vdd}
ven   en    0  {vdd}

* clock source at rest, 50 ohm a side
rsp   ckp   0  50
rsn   ckn   0  50

* Receiver opened at the two inverter gates. The instances, nets and wire
* loads repeat tumrin_rx in spice/tumrin_rx.spice line for line, on the
* same leaf cells, with a probe between each bias node and its gate. Any
* change to that subcircuit must be copied here.
xbiasp  0   ckp ap yp  tumrin_rx_bias
xbiasn  0   ckn an yn  tumrin_rx_bias
xinvp   vdd 0   gp yp  tumrin_rx_inv
xinvn   vdd 0   gn yn  tumrin_rx_inv
xlatch  vdd 0   yp yn  tumrin_rx_latch
xbuf    vdd 0   yp yn ck ckb  tumrin_rx_buf
cwap    ap  0   1f     $ est. wire, 10 um
cwan    an  0   1f     $ est. wire, 10 um
cwyp    yp  0   2f     $ est. wire, 20 um
cwyn    yn  0   2f     $ est. wire, 20 um

* divider load, enabled, with the wire of the top level
xdiv  vddd  0  ck ckb en ens i ib q qb  tumrin_div
cwck  ck    0  6f   $ est. wire, 60 um, receiver to divider
cwckb ckb   0  6f   $ est. wire, 60 um, receiver to divider

* loop probes between each bias node and its gate
vprp  gp  ap  dc 0 ac 0
vprn  gn  an  dc 0 ac 0
iprp  0   gp  dc 0 ac 0
iprn  0   gn  dc 0 ac 0

* node admittance fixtures, 1 F when switched in by alter
chap  ap  0    1e-21
chan  an  0    1e-21
chyp  yp  0    1e-21
chyn  yn  0    1e-21
cdap  dap ap   1e-21
cdan  dan an   1e-21
cdyp  dyp yp   1e-21
cdyn  dyn yn   1e-21
vdap  dap 0    dc 0 ac 0
vdan  dan 0    dc 0 ac 0
vdyp  dyp 0    dc 0 ac 0
vdyn  dyn 0    dc 0 ac 0

* The coupled buffer stages are bistable. The operating point is steered
* to one resolved state because the symmetric solution is metastable and
* would give the first buffer a false Miller load.
.nodeset v(xbuf.p1)=0 v(xbuf.n1)={vdd} v(xbuf.p2)={vdd} v(xbuf.n2)=0

.control
set num_threads=1
save v(ap) v(gp) v(yp) i(vprp) i(vdap) i(vdyp)
op

* injections, one plot each: ac1 and ac2 differential, ac3 and ac4 common
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 40 1k 20g
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac dec 40 1k 20g
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 0
ac dec 40 1k 20g
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 0
ac dec 40 1k 20g
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0

* output node admittance, inputs held: ac5
alter chap = 1
alter chan = 1
alter cdyp = 1
alter cdyn = 1
alter @vdyp[acmag] = 1
alter @vdyn[acmag] = 1
alter @vdyn[acphase] = 180
ac lin 1 $&fprobe_cs $&fprobe_cs
alter chap = 1e-21
alter chan = 1e-21
alter cdyp = 1e-21
alter cdyn = 1e-21
alter @vdyp[acmag] = 0
alter @vdyn[acmag] = 0

* input node admittance, outputs held: ac6
alter chyp = 1
alter chyn = 1
alter cdap = 1
alter cdan = 1
alter @vdap[acmag] = 1
alter @vdan[acmag] = 1
alter @vdan[acphase] = 180
ac lin 1 $&fprobe_cs $&fprobe_cs

* loop gain by double injection
setplot ac1
let tv_dm = -ac1.v(ap)/ac1.v(gp)
let ti_dm = ac2.vprp#branch/(1 - ac2.vprp#branch)
let t_dm  = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let tv_cm = -ac3.v(ap)/ac3.v(gp)
let ti_cm = ac4.vprp#branch/(1 - ac4.vprp#branch)
let t_cm  = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)

* Phase margins at the unity-gain crossing. The loop gain must start
* near 0 deg. A start near 180 deg means an open-loop right-half-plane
* pole, where the margin below does not apply.
let tmag_dm = mag(t_dm)
let tph_dm  = cph(t_dm)*180/pi
let tmag_cm = mag(t_cm)
let tph_cm  = cph(t_cm)*180/pi
meas ac fc_dm when tmag_dm=1 fall=1
meas ac fc_cm when tmag_cm=1 fall=1
meas ac ph_dm find tph_dm at=$&fc_dm
meas ac ph_cm find tph_cm at=$&fc_cm
let pm_dm = 180 + ph_dm
let pm_cm = 180 + ph_cm
let pm = pm_dm
if pm_cm < pm_dm
  let pm = pm_cm
end
let t0_dm = tmag_dm[0]
let t0_cm = tmag_cm[0]
let p0_dm = tph_dm[0]
let p0_cm = tph_cm[0]
let fc_dm_mhz = fc_dm*1e-6
let fc_cm_mhz = fc_cm*1e-6

* R_f (gm_x - g_o) against 1 + C_L/C_t. With the far node held, the real
* parts give 1/R_f and g_o - gm_x + 1/R_f, the imaginary parts C_t and C_L.
let ybb   = -ac5.vdyp#branch/ac5.v(yp)
let yaa   = -ac6.vdap#branch/ac6.v(ap)
let w     = 2*pi*fprobe_cs
let rf    = 1/real(yaa)
let gx    = 1/rf - real(ybb)
let cl    = imag(ybb)/w
let ct    = imag(yaa)/w
let ratio = rf*gx/(1 + cl/ct)
let margin  = 1 - ratio
let rf_kohm = rf*1e-3
let gx_us   = gx*1e6
let cl_ff   = cl*1e15
let ct_ff   = ct*1e15

echo "loop_dc_dm = $&t0_dm"
echo "loop_dc_cm = $&t0_cm"
echo "loop_dc_phase_dm_deg = $&p0_dm"
echo "loop_dc_phase_cm_deg = $&p0_cm"
echo "fc_dm_mhz = $&fc_dm_mhz"
echo "fc_cm_mhz = $&fc_cm_mhz"
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
echo "pm_deg = $&pm"
echo "rf_kohm = $&rf_kohm"
echo "gx_minus_go_us = $&gx_us"
echo "cl_ff = $&cl_ff"
echo "ct_ff = $&ct_ff"
echo "osc_ratio = $&ratio"
echo "osc_margin = $&margin"
.endc

.end
