* VREF divider to the error amplifier reference
.subckt vdc_refdiv VREF VREFD VSS

* upper leg, 7 units
* unit 0p35 x 70 um, about 516 kOhm, so 20 units draw about 0.22 uA at 2.3 V
xru1 VREF nu1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
xru2 nu1 nu2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
xru3 nu2 nu3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
xru4 nu3 nu4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
xru5 nu4 nu5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
xru6 nu5 nu6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
xru7 nu6 VREFD VSS sky130_fd_pr__res_xhigh_po_0p35 l=70

* lower leg, 13 units
xrl1 VREFD nl1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
xrl2 nl1 nl2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
xrl3 nl2 nl3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
xrl4 nl3 nl4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
xrl5 nl4 nl5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
xrl6 nl5 nl6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
xrl7 nl6 nl7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
xrl8 nl7 nl8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
xrl9 nl8 nl9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
xrl10 nl9 nl10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
xrl11 nl10 nl11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
xrl12 nl11 nl12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70
xrl13 nl12 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=70

* estimated wire load
cw_vrefd VREFD VSS 10f
.ends vdc_refdiv
