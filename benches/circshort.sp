circshort: circulation at the operating tone on a short timeline, for sampled rows
* ---------------------------------------------------------------------------
* circshort.sp: circ with one common period a window
* ---------------------------------------------------------------------------

* Tone moves from P1 to P3 at t_sw
b1 e1 0 v = {tone_emf}*sin(2*pi*{ratio*flo}*time)*(1-v(sw))
b3 e3 0 v = {tone_emf}*sin(2*pi*{ratio*flo}*time)*v(sw)

.param t_en=20n
.include tone.spice

* Each window holds one 25 ns common period at ratio 0.8 and f_LO 200 MHz
* after its 40 ns of settling. These lines follow tone.spice on purpose,
* because ngspice keeps the last value of a parameter.
.param t_sw=90n t_stop=160n
.end
