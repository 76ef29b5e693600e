tx: port 1 tone, loss to port 3, isolation to port 2, wake-up and power
* ---------------------------------------------------------------------------
* tx.sp: transmit testbench, tone into P1
* ---------------------------------------------------------------------------

* Tone turned by 90 degrees at t_sw for the image split, and ramped off in
* 100 ps from t_off
b1 e1 0 v = {tone_emf}*sin(2*pi*{ratio*flo}*time + pi/2*v(sw))*(1-min(max((time-{t_off})/1e-10, 0), 1))
v3 e3 0 0

* EN rises after one common period of up to 50 ns, for the gain before EN
.param t_en=50n
.include tone.spice

* Tail with the tone off, for the clock feedthrough. These lines follow
* tone.spice on purpose, because ngspice keeps the last value of a parameter.
.param t_off=295n t_stop=335n
.end
