ant: port 3 tone, loss to port 2 and port 3 match
* ---------------------------------------------------------------------------
* ant.sp: antenna testbench, tone into P3
* ---------------------------------------------------------------------------

* Tone turned by 90 degrees at t_sw for the image split
v1 e1 0 0
b3 e3 0 v = {tone_emf}*sin(2*pi*{ratio*flo}*time + pi/2*v(sw))

.param t_en=20n
.include tone.spice
* Each window holds 14 whole 5 ns common periods after its 40 ns of
* settling. These lines follow tone.spice on purpose, because ngspice keeps
* the last value of a parameter.
.param t_sw=110n t_stop=200n
.end
