circ: circulation at the operating tone, P1 then P3
* ---------------------------------------------------------------------------
* circ.sp: circulation testbench, tone into P1 then P3
* ---------------------------------------------------------------------------

* Tone moves from P1 to P3 at t_sw
b1 e1 0 v = {tone_emf}*sin(2*pi*{ratio*flo}*time)*(1-v(sw))
b3 e3 0 v = {tone_emf}*sin(2*pi*{ratio*flo}*time)*v(sw)

.param t_en=20n
.include tone.spice
* Each window holds one 80 ns common period at the band's low end (f_LO
* 125 MHz, ratio 0.7) after its 40 ns of settling, and three at ratio 0.8
* and f_LO 200 MHz. These lines follow tone.spice on purpose, because
* ngspice keeps the last value of a parameter.
.param t_sw=142n t_stop=263n
.end
