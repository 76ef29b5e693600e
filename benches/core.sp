core: extracted switch core alone, port 1 tone, loss to port 3
* ---------------------------------------------------------------------------
* core.sp: switch core driven by the testbench, tone into P1
* ---------------------------------------------------------------------------
* Timeline and record as in the tone testbenches, with EN as late as in tx.

.param t_en=50n t_sw=200n t_stop=350n
.param tone_emf=0.1          $ -16 dBm available, well below compression
.param code=0                $ nominal tuning code

* ---- Gate drive ----
* Source resistance of the third driver stage (tumrin_drv_inv3) at tt: the
* mean of its nfet (W 21, 37 ohm) and pfet (W 54, 62 ohm) resistance at
* 50 mV drain bias. A DC sweep with the kit's model gave 56 and 93 ohm at
* W 14 and 36, scaled here to the present widths.
.param r_drv=50
.param t_edge=60p            $ source ramp, about 70 ps at the gates through r_drv
.param t_gap=45p             $ non-overlap at 50 %, as in the circuit
.param t_q={0.25/flo}        $ quarter period
.param t_on={t_q-t_gap-t_edge}

* Device
xcore vdd 0 p1 p2 p3 ga1 ga2 ga3 ga4 gb1 gb2 gb3 gb4 t2 t1 t0 tumrin_core

* Ports, 50 ohm each
r1 e1 p1 50
r2 e2 p2 50
r3 e3 p3 50
v2 e2 0 0
v3 e3 0 0

* Tone turned by 90 degrees at t_sw for the image split
b1 e1 0 v = {tone_emf}*sin(2*pi*{ratio*flo}*time + pi/2*v(sw))

vdd vdd 0 {vdd}
vsw sw 0 pwl(0 0 {t_sw} 0 {t_sw+100p} 1)
vtstop tstop 0 {t_stop}
ven en 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
vt2 t2 0 {vdd*floor(code/4)}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}

* Bank A switch k is on in quarter k, bank B one quarter earlier. The last
* stage inverts, so each input is low while its switch is on, and held high
* until EN rises.
vga1 ga1_e 0 pulse({vdd} 0 {t_en + 0*t_q + 0.5*t_gap} {t_edge} {t_edge} {t_on} {1/flo})
vga2 ga2_e 0 pulse({vdd} 0 {t_en + 1*t_q + 0.5*t_gap} {t_edge} {t_edge} {t_on} {1/flo})
vga3 ga3_e 0 pulse({vdd} 0 {t_en + 2*t_q + 0.5*t_gap} {t_edge} {t_edge} {t_on} {1/flo})
vga4 ga4_e 0 pulse({vdd} 0 {t_en + 3*t_q + 0.5*t_gap} {t_edge} {t_edge} {t_on} {1/flo})
vgb1 gb1_e 0 pulse({vdd} 0 {t_en + 3*t_q + 0.5*t_gap} {t_edge} {t_edge} {t_on} {1/flo})
vgb2 gb2_e 0 pulse({vdd} 0 {t_en + 0*t_q + 0.5*t_gap} {t_edge} {t_edge} {t_on} {1/flo})
vgb3 gb3_e 0 pulse({vdd} 0 {t_en + 1*t_q + 0.5*t_gap} {t_edge} {t_edge} {t_on} {1/flo})
vgb4 gb4_e 0 pulse({vdd} 0 {t_en + 2*t_q + 0.5*t_gap} {t_edge} {t_edge} {t_on} {1/flo})
rga1 ga1_e ga1 {r_drv}
rga2 ga2_e ga2 {r_drv}
rga3 ga3_e ga3 {r_drv}
rga4 ga4_e ga4 {r_drv}
rgb1 gb1_e gb1 {r_drv}
rgb2 gb2_e gb2 {r_drv}
rgb3 gb3_e gb3 {r_drv}
rgb4 gb4_e gb4 {r_drv}

* Steps of up to 100 ps, as in the tone testbenches
.tran 20p {t_stop} 0 100p

.control
set num_threads=1
save v(en) v(sw) v(vdd) i(vdd) v(e1) v(e3) v(p1) v(p2) v(p3) v(tstop)
run
linearize v(en) v(sw) v(vdd) i(vdd) v(e1) v(e3) v(p1) v(p2) v(p3) v(tstop)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata tone.dat v(en) v(sw) v(vdd) i(vdd) v(e1) v(e3) v(p1) v(p2) v(p3) v(tstop)
.endc
.end
