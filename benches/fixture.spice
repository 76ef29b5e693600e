* ---------------------------------------------------------------------------
* fixture.spice: device, ports and clock shared by every testbench
* ---------------------------------------------------------------------------
* The including deck supplies vdd and sets t_en, t_dis, t_ckon and t_ckoff.
* Its own sources drive the EMF nodes e1 and e3.

.include ../spice/tumrin.spice

.param ck_amp = 0.4          $ clock peak a side, mid of 0.2 to 0.6 V
.param code   = 0            $ nominal tuning code, every row and corner

* Device
xdut vdd 0 ckp ckn en t2 t1 t0 p1 p2 p3 tumrin

* Ports, 50 ohm each
r1 e1 p1 50
r2 e2 p2 50
r3 e3 p3 50
v2 e2 0 0

* Clock at 2 flo from a 50 ohm differential source, 100 ps edges, gated by ckon
vckon ckon 0 pwl(0 0 {t_ckon} 0 {t_ckon+100p} 1 {t_ckoff} 1 {t_ckoff+100p} 0)
vckw  ckw  0 pulse(-1 1 0 100p 100p {0.5/(2*flo)-100p} {1/(2*flo)})
bckp  ckp_e 0 v = {ck_amp}*v(ckon)*v(ckw)
bckn  ckn_e 0 v = -{ck_amp}*v(ckon)*v(ckw)
rckp  ckp_e ckp 50
rckn  ckn_e ckn 50

* Enable and tuning code, 100 ps edges
ven  en_e 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd} {t_dis} {vdd} {t_dis+100p} 0)
ren  en_e en 50
vt2  t2 0 {vdd*floor(code/4)}
vt1  t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0  t0 0 {vdd*(code-2*floor(code/2))}
