* ------------------------------------------------------------
* tumrin_div.spice: enable synchroniser and quadrature divider
* ------------------------------------------------------------

.subckt tumrin_div VDD VSS CK CKB EN ENS I IB Q QB

* ------------------------------------------------------------
* Enable synchroniser
* ------------------------------------------------------------
* EN low, or no CK edge for about 25 ns, clears both flops at once.
* Release is on the CK rise, so a returning clock starts as EN does.
xguard  VDD VSS CK CKB EN rb        tumrin_div_guard
xsync1  VDD VSS EN   CK CKB rb s1   tumrin_div_dffr
xsync2  VDD VSS s1   CK CKB rb ENS  tumrin_div_dffr

* clear lines for the latches
xclr    VDD VSS ENS  clr   tumrin_div_invs
xclrb   VDD VSS clr  clrb  tumrin_div_invs

* ------------------------------------------------------------
* Divide-by-two loop
* ------------------------------------------------------------
* The I latch is transparent while CK is low, so the first edge after
* ENS rises (on a CK rise) comes on the next CK fall, half a period later.
xlati   VDD VSS xqb xq  CKB CK  clr clrb  xi xib  tumrin_div_latch
xlatq   VDD VSS xi  xib CK  CKB clr clrb  xq xqb  tumrin_div_latch

* output buffers
xbufi   VDD VSS xib  I   tumrin_div_inv
xbufib  VDD VSS xi   IB  tumrin_div_inv
xbufq   VDD VSS xqb  Q   tumrin_div_inv
xbufqb  VDD VSS xq   QB  tumrin_div_inv

.ends tumrin_div
