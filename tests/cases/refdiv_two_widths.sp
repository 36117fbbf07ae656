* test input: a reference divider whose legs are of two widths, so their lengths give no ratio
.subckt vdc_refdiv VREF VREFD VSS
xrupper VREF VREFD VSS sky130_fd_pr__res_xhigh_po_0p35 l=489.6448
xrlower VREFD VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=909.2896
.ends vdc_refdiv
