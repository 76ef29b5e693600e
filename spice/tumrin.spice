* ---------------------------------------------------------------------------
* tumrin.spice: top level of the circulator
* ---------------------------------------------------------------------------

.include tumrin_rx.spice
.include tumrin_div.spice
.include tumrin_phgen.spice
.include tumrin_drv.spice

.subckt tumrin VDD VSS CKP CKN EN T2 T1 T0 P1 P2 P3

* Clock path
xrx     VDD VSS CKP CKN CK CKB                                  tumrin_rx
xdiv    VDD VSS CK CKB EN ENS I IB Q QB                         tumrin_div
xphgen  VDD VSS I IB Q QB EN ENS PH1 PH2 PH3 PH4                tumrin_phgen
xdrv    VDD VSS PH1 PH2 PH3 PH4 GA1 GA2 GA3 GA4 GB1 GB2 GB3 GB4 tumrin_drv

* Switches, path capacitors and tuning bank
* The core is not included here. The sign-off tool supplies it, schematic or
* extracted, so that no deck can simulate a stale copy.
xcore   VDD VSS P1 P2 P3 GA1 GA2 GA3 GA4 GB1 GB2 GB3 GB4 T2 T1 T0 tumrin_core

.ends tumrin
