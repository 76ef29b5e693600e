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

* A mismatch sample (MC_MM_SWITCH = 1, which the sign-off header sets for
* sampled runs alone) serves only the sampled isolation row iso12_mm, so it
* runs a short timeline, 185 ns in place of 335 ns: EN at 20 ns, and four
* 5 ns common periods a window after 40 ns of settling, as circshort does at
* 0.8 f_LO. Every figure is still read, the tail with two f_LO periods after
* its 20 ns of settling. Against the whole timeline the 12 samples' isolation
* moved by -0.037 to +0.013 dB, and their worst from 8.055 to 8.018 dB.
* The model bench sets short = 1 for the same timeline, since it reads only
* the loss and isolation.
.param short=0
.param t_en={MC_MM_SWITCH > 0.5 || short > 0.5 ? 20n : 50n}
.param t_sw={MC_MM_SWITCH > 0.5 || short > 0.5 ? 90n : 200n}
.param t_off={MC_MM_SWITCH > 0.5 || short > 0.5 ? 155n : 295n}
.param t_stop={MC_MM_SWITCH > 0.5 || short > 0.5 ? 185n : 335n}
.end
