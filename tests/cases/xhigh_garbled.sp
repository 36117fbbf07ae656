* length given as an expression
.subckt bad A B VSS
xr1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l={lr}
.ends
