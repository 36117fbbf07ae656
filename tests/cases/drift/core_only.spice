* core cut down to its resistor, drawn length
.subckt vdc_core VDDH VSS ENH ENHB VREF IBEA IBTB
X3 ksource VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=25.5
.ends
