* ---------------------------------------------------------------------------
* tumrin_drv.spice: tapered gate driver chains for the eight switches
* ---------------------------------------------------------------------------

.subckt tumrin_drv VDD VSS PH1 PH2 PH3 PH4 GA1 GA2 GA3 GA4 GB1 GB2 GB3 GB4

* ---- Bank A chains ----
xa1_1 PH1 A1_1 VDD VSS tumrin_drv_inv1
xa1_2 A1_1 A1_2 VDD VSS tumrin_drv_inv2
xa1_3 A1_2 GA1 VDD VSS tumrin_drv_inv3

xa2_1 PH2 A2_1 VDD VSS tumrin_drv_inv1
xa2_2 A2_1 A2_2 VDD VSS tumrin_drv_inv2
xa2_3 A2_2 GA2 VDD VSS tumrin_drv_inv3

xa3_1 PH3 A3_1 VDD VSS tumrin_drv_inv1
xa3_2 A3_1 A3_2 VDD VSS tumrin_drv_inv2
xa3_3 A3_2 GA3 VDD VSS tumrin_drv_inv3

xa4_1 PH4 A4_1 VDD VSS tumrin_drv_inv1
xa4_2 A4_1 A4_2 VDD VSS tumrin_drv_inv2
xa4_3 A4_2 GA4 VDD VSS tumrin_drv_inv3

* ---- Bank B chains ----
* Switch B k takes the phase before its own, PH4 for B1.
xb1_1 PH4 B1_1 VDD VSS tumrin_drv_inv1
xb1_2 B1_1 B1_2 VDD VSS tumrin_drv_inv2
xb1_3 B1_2 GB1 VDD VSS tumrin_drv_inv3

xb2_1 PH1 B2_1 VDD VSS tumrin_drv_inv1
xb2_2 B2_1 B2_2 VDD VSS tumrin_drv_inv2
xb2_3 B2_2 GB2 VDD VSS tumrin_drv_inv3

xb3_1 PH2 B3_1 VDD VSS tumrin_drv_inv1
xb3_2 B3_1 B3_2 VDD VSS tumrin_drv_inv2
xb3_3 B3_2 GB3 VDD VSS tumrin_drv_inv3

xb4_1 PH3 B4_1 VDD VSS tumrin_drv_inv1
xb4_2 B4_1 B4_2 VDD VSS tumrin_drv_inv2
xb4_3 B4_2 GB4 VDD VSS tumrin_drv_inv3

* Wire loads come from the extracted layout, which the block testbench
* simulates in place of this netlist.

.ends tumrin_drv
