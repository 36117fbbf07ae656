* two res_xhigh_po and one res_high_po
.subckt pair A B C VSS
xr1 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=35
xr2 B C VSS sky130_fd_pr__res_xhigh_po_0p35
+ l=7.0592 mult=1
xr3 C VSS VSS sky130_fd_pr__res_high_po_0p35 l=20
.ends
