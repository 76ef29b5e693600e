ant: port 3 tone, loss to port 2 and port 3 match
* ---------------------------------------------------------------------------
* ant.sp: antenna testbench, tone into P3
* ---------------------------------------------------------------------------

* Tone turned by 90 degrees at t_sw for the image split
v1 e1 0 0
b3 e3 0 v = {tone_emf}*sin(2*pi*{ratio*flo}*time + pi/2*v(sw))

.param t_en=20n
.include tone.spice
.end
