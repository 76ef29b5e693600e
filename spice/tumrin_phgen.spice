* ------------------------------------------------------------
* tumrin_phgen.spice: non-overlapping 25 % phase generator
* ------------------------------------------------------------

.subckt tumrin_phgen VDD VSS I IB Q QB EN ENS PH1 PH2 PH3 PH4

* enable footer, shared by the four decodes
xen     VDD VSS EN ENS vg  tumrin_ph_en

* ------------------------------------------------------------
* Quarter decode with interlock
* ------------------------------------------------------------
* B starts the quarter and A ends it. C is the previous decode node,
* so a phase starts one gate delay after the one before it ends.
xdec1   VDD VSS QB I  x4 EN ENS vg x1  tumrin_ph_dec
xdec2   VDD VSS I  Q  x1 EN ENS vg x2  tumrin_ph_dec
xdec3   VDD VSS Q  IB x2 EN ENS vg x3  tumrin_ph_dec
xdec4   VDD VSS IB QB x3 EN ENS vg x4  tumrin_ph_dec

* outputs
xout1   VDD VSS x1 PH1  tumrin_ph_buf
xout2   VDD VSS x2 PH2  tumrin_ph_buf
xout3   VDD VSS x3 PH3  tumrin_ph_buf
xout4   VDD VSS x4 PH4  tumrin_ph_buf

.ends tumrin_phgen
