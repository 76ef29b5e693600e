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

* Wires between blocks (estimates, 0.1 fF/um)
cw_ck   CK   VSS 6f    $ est. 60 um, receiver to divider
cw_ckb  CKB  VSS 6f    $ est. 60 um, receiver to divider
cw_en   EN   VSS 15f   $ est. 150 um, pin to divider and phase generator
cw_ph1  PH1  VSS 8f    $ est. 80 um, phase generator to drivers
cw_ph2  PH2  VSS 8f    $ est. 80 um
cw_ph3  PH3  VSS 8f    $ est. 80 um
cw_ph4  PH4  VSS 8f    $ est. 80 um
cw_ga1  GA1  VSS 20f   $ est. 200 um, drivers to the core edge
cw_ga2  GA2  VSS 20f   $ est. 200 um
cw_ga3  GA3  VSS 20f   $ est. 200 um
cw_ga4  GA4  VSS 20f   $ est. 200 um
cw_gb1  GB1  VSS 20f   $ est. 200 um
cw_gb2  GB2  VSS 20f   $ est. 200 um
cw_gb3  GB3  VSS 20f   $ est. 200 um
cw_gb4  GB4  VSS 20f   $ est. 200 um
cw_t2   T2   VSS 10f   $ est. 100 um, pins to the core edge
cw_t1   T1   VSS 10f   $ est. 100 um
cw_t0   T0   VSS 10f   $ est. 100 um

.ends tumrin
