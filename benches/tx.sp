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

* At f_LO 150 MHz and above the deck runs a short timeline, 185 ns in place
* of 335 ns: EN at 20 ns, and four 5 ns common periods a window after 40 ns
* of settling, as circshort does at 0.8 f_LO, with the tail's two f_LO
* periods after its 20 ns of settling. Against the whole timeline, on the
* drawn IP at tt, the loss moved by +0.015 dB, the isolation by +0.046 dB,
* the wake-up by +0.3 ns and the feedthrough by +0.04 dB. The 12 mismatch
* samples ran it before (release 1.1, clock path as schematics), their
* isolation moved by -0.037 to +0.013 dB. The 10 ns common period at f_LO
* 100 MHz needs the whole timeline.
.param t_en={flo < 1.5e8 ? 50n : 20n}
.param t_sw={flo < 1.5e8 ? 200n : 90n}
.param t_off={flo < 1.5e8 ? 295n : 155n}
.param t_stop={flo < 1.5e8 ? 335n : 185n}
.end
