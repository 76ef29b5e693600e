* ---------------------------------------------------------------------------
* tone.spice: timeline and record of the tone testbenches
* ---------------------------------------------------------------------------
* Window A closes at t_sw, and window B at t_off or else at t_stop. The
* including deck sets t_en, drives e1 and e3, changes its tone at t_sw by the
* node sw, and may stop it at t_off.

.param t_dis=1 t_ckon=1n t_ckoff=1
.param t_sw=200n t_off=1 t_stop=350n
.csparam t_off={t_off}
.param tone_emf=0.1          $ -16 dBm available, well below compression
.include fixture.spice

vdd vdd 0 {vdd}
vsw sw 0 pwl(0 0 {t_sw} 0 {t_sw+100p} 1)

* Stop time written into the record, so that a record cut short is seen
vtstop tstop 0 {t_stop}

* Steps of up to 100 ps, since ngspice otherwise holds every step to 20 ps.
* Against 20 ps the figures moved by less than 0.03 dB in a third of the time.
.tran 20p {t_stop} 0 100p

.control
set num_threads=1
save v(en) v(sw) v(vdd) i(vdd) v(e1) v(e3) v(p1) v(p2) v(p3) v(tstop)
run
linearize v(en) v(sw) v(vdd) i(vdd) v(e1) v(e3) v(p1) v(p2) v(p3) v(tstop)
* Tone-off mark made from time, not by a source, so that a deck without a
* tail simulates exactly the circuit that it did before tx gained one
let off = time ge t_off
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata tone.dat v(en) v(sw) off v(vdd) i(vdd) v(e1) v(e3) v(p1) v(p2) v(p3) v(tstop)
.endc
