* VREF divider to the error amplifier reference
.subckt vdc_refdiv VREF VREFD VSS

* legs, 7 and 13 units of 0p35 x 70 um in one segment each
* About 516 kOhm a unit, so the divider draws about 0.22 uA at 2.3 V. Series units left
* free nodes of a few fF, and the op at zero supply could park them at kV, where the
* behavioural body turns negative (VREF at -0.92 V, slow corner, mismatch seed 14).
* The lengths keep the unit body, heads counted once per segment.
xrupper VREF VREFD VSS sky130_fd_pr__res_xhigh_po_0p35 l=489.6448
xrlower VREFD VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=909.2896

* tap clamps
* Drain junctions of two off devices hold VREFD between VSS and VREF, so no segment
* can see more than a few volts. An op with the kit's pd2nw diode put VREFD 0.1 V high
* in a quick check, so we use device junctions, whose models we already trust.
* An NMOS diode in place of the upper device kept its junction out of a well on VREF, but
* the line bench's DC sweep at fast then landed on points with VREFD 5.7 mV low, and the
* same happened with no upper clamp at all. The p+ junction forward-biases briefly when
* EN falls, which row en_fall_junction records.
xclamplow VREFD VSS VREFD VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamphigh VREFD VREF VREFD VREF sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire load
cw_vrefd VREFD VSS 10f
.ends vdc_refdiv
