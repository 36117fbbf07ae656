* 1.8 V to VDDH level shifter, output low unless IN is driven high
.subckt vdc_ls VDDH VSS VDDL IN ENH OUT OUTB

* weak pull-up of the inverted input
* two long devices keep the current near 1 uA at 5.5 V
xload1 load VSS VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload2 inb VSS load VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold inb ENH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-down stack, needs IN, VDDL and ENH all high
xinput inb IN stack1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsupply stack1 VDDL stack2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenable stack2 ENH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverters
xoutn OUT inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutp OUT inb VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutbn OUTB OUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutbp OUTB OUT VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load
cw_load load VSS 1f
cw_inb inb VSS 3f
cw_stack1 stack1 VSS 1f
cw_stack2 stack2 VSS 1f
cw_out OUT VSS 5f
cw_outb OUTB VSS 5f
.ends vdc_ls
