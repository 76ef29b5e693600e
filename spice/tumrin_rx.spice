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

.ends tumrin_rx
