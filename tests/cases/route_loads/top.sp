* ---------------------------------------------------------------------------
* top.sp   two leaves joined by three routes
* ---------------------------------------------------------------------------
* The right leaf takes A and B in the reverse order.

.subckt top IN OUT VDD VSS
xleft   IN A B VDD VSS left
xright  B A C OUT VDD VSS right
.ends top
