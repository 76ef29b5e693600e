circ: circulation at the operating tone, P1 then P3
* ---------------------------------------------------------------------------
* circ.sp: circulation testbench, tone into P1 then P3
* ---------------------------------------------------------------------------

* Tone moves from P1 to P3 at t_sw
b1 e1 0 v = {tone_emf}*sin(2*pi*{ratio*flo}*time)*(1-v(sw))
b3 e3 0 v = {tone_emf}*sin(2*pi*{ratio*flo}*time)*v(sw)

.param t_en=20n
.include tone.spice
.end
