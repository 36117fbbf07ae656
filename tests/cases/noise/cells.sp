* two cells with res_xhigh_po bodies, for the noise bench's tests
.subckt vdc_core VDDH VSS ENH ENHB VREF IBEA IBTB
X1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=25
X2 ksource VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=34.5
.ends vdc_core
.subckt vdc_refdiv VREF VREFD VSS
xrupper VREF VREFD VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
xrlower VREFD VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=140
.ends vdc_refdiv
