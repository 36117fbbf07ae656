* divider cut down to its legs, drawn lengths
.subckt vdc_refdiv VREF VREFD VSS
xrupper VREF VREFD VSS sky130_fd_pr__res_xhigh_po_0p35 l=489.6448
xrlower VREFD VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=909.2896
.ends vdc_refdiv
