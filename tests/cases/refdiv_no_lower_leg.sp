* test input: a reference divider with its lower leg missing, which gives no ratio
.subckt vdc_refdiv VREF VREFD VSS
xrupper VREF VREFD VSS sky130_fd_pr__res_xhigh_po_0p35 l=489.6448
.ends vdc_refdiv
