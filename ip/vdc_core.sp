* ISSEL-VDC reference core
.subckt vdc_core VDDH VSS ENH ENHB VREF IBEA IBTB

* PMOS mirror
* 8/4 unit, long L for matching and output resistance
xm5 p5 pgate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6 p6 pgate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS cascodes
* 4x the unit W/L, so VSG10 < VSG6 keeps M6 saturated even at low current
xm9 ncasc pcasc p5 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm10 pgate pcasc p6 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode bias resistors
* The drop across Rc and Rn sets VSD6 and VDS1. We use res_high_po here because the
* behavioural res_xhigh_po body let the solver park pcasc at hundreds of kV.
xrc1 pgate rc1 VSS sky130_fd_pr__res_high_po_0p35 l=82
xrc2 rc1 rc2 VSS sky130_fd_pr__res_high_po_0p35 l=82
xrc3 rc2 pcasc VSS sky130_fd_pr__res_high_po_0p35 l=82
xrn1 ncasc rn1 VSS sky130_fd_pr__res_high_po_0p35 l=82
xrn2 rn1 rn2 VSS sky130_fd_pr__res_high_po_0p35 l=82
xrn3 rn2 ngate VSS sky130_fd_pr__res_high_po_0p35 l=82

* NMOS cascodes
* 4x the unit W/L, so VGS3 < VGS1 keeps M1 saturated even at low current
xm3 ngate ncasc n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4 n4 ncasc n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* M12 takes about 0.9 V off M4. Above 5 V the impact ionization of M4 otherwise
* steals 1 % of the K branch and lifts VREF by 5 mV.
xm12 pcasc pcasc n4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* unit device
* W/L 4 puts M1 and M2 near weak inversion, which halves the R corner in VREF's slope
xm1 n1 ngate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* K device, 8 units for a 3 x 3 common-centroid array around M1
xm2a n2 ngate ksource VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b n2 ngate ksource VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2c n2 ngate ksource VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2d n2 ngate ksource VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2e n2 ngate ksource VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2f n2 ngate ksource VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2g n2 ngate ksource VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2h n2 ngate ksource VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* R, about 80 kOhm for 1 uA
* One segment on purpose. With free nodes between series segments, ngspice found a state
* with about 58 V across each behavioural body and the core at 117 uA.
xr1 ksource VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=25.5
* ksource clamp, 12 pA at ff and 125 C. Without it the zero-supply operating point can put
* ksource at 22 kV, where the behavioural body acts as a current source.
xm18 ksource ksource VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VREF branch
xm7a p7 pgate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7b p7 pgate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm11a VREF pcasc p7 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm11b VREF pcasc p7 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* W/L 0.20: its overdrive, which rises with I_ref/(mu R), offsets the two thresholds' fall
* against the kit's res_xhigh_po slope; 5.7 um keeps VREF at the fast corner's 125 C level
xm13 VREF VREF n8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.15 l=5.7 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
* W/L 20, near threshold at 2 uA
xm8 n8 n8 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* VREF hold, about 0.5 pF
* The start-up kick drives every mirror several times over I_ref for about 100 ns,
* which lifted the bare VREF node by 0.65 V. IBEA keeps that burst, which the error
* amplifier needs to wake early.
xcref VREF VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* IBEA output, 2 units
xm14a p14 pgate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm14b p14 pgate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm16a IBEA pcasc p14 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm16b IBEA pcasc p14 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* IBTB output, 1 unit
xm15 p15 pgate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm17 IBTB pcasc p15 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up sense
* The pull-up is gated by VREF and starved by a diode and four long devices, so it
* draws a few tens of nA once VREF is up even at 5.5 V. The enable switch sits at the
* top, so no node of the chain is left charged to VDDH while disabled. A charged node
* below the switch dumped into kick when EN rose at 5.5 V and lifted VREF to 3.3 V.
xms2 sw ENHB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms0 su0 su0 sw VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1a su1 VREF su0 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1b su2 VREF su1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1c su3 VREF su2 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1d kick VREF su3 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit copy, sinks I_ref against the starved pull-up
xms3 kick ngate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up injector
* L = 10 keeps the kick into pgate short of the VREF overshoot at 5.5 V, while the core
* still wakes within about 5 us of EN at ss, 3.0 V and -40 C
xms4 pgate kick inject VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms5 inject ENH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms6 kick ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down
xmd1 pgate ENH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2 ngate ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd3 VREF ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vdc_core
