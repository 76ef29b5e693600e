* ------------------------------------------------------------------
* tumrin_rx.spice: differential clock receiver
* ------------------------------------------------------------------

.subckt tumrin_rx VDD VSS CKP CKN CK CKB

* coupling and self-bias
xbiasp  VSS CKP ap yp  tumrin_rx_bias
xbiasn  VSS CKN an yn  tumrin_rx_bias

* input inverters
xinvp   VDD VSS ap yp  tumrin_rx_inv
xinvn   VDD VSS an yn  tumrin_rx_inv

* complementary pull
xlatch  VDD VSS yp yn  tumrin_rx_latch

* output buffers
xbuf    VDD VSS yp yn CK CKB  tumrin_rx_buf

* wire loads
cwap    ap  VSS  1f    $ est. wire, 10 um
cwan    an  VSS  1f    $ est. wire, 10 um
cwyp    yp  VSS  2f    $ est. wire, 20 um
cwyn    yn  VSS  2f    $ est. wire, 20 um

.ends tumrin_rx
