* resistor without a length
.subckt bad A B VSS
xr1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 mult=1
.ends
