* VDDH-level input buffers for EN and TRIM, and EN in the VOUT domain
.subckt vdc_inbuf VDDH VSS VDDL EN TRIM0 TRIM1 TRIM2 TRIM3 ENH ENHB ENL T0 T0B T1 T1B T2 T2B T3 T3B

* enable pull-down
* An open EN pin must read low, so the converter stays off. The stack is long so that
* a driven-high pin, often tied to VDDH, costs only about 2.5 uA at 5.5 V.
xenpd0 EN VDDH enpd1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenpd1 enpd1 VDDH enpd2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenpd2 enpd2 VDDH enpd3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenpd3 enpd3 VDDH enpd4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenpd4 enpd4 VDDH enpd5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenpd5 enpd5 VDDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable, true and complement
* wider stages, ENH and ENHB reach every block
xenbn ENHB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenbp ENHB EN VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xenn ENH ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenp ENH ENHB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable in the VOUT domain
* thick-oxide inverter on VDDL, its gate takes the full VDDH swing
xenln ENL ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenlp ENL ENHB VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim bias
* A starved PMOS stack on VDDL sets about 60 nA. TRIM0 to TRIM2 each sink half of it, and TRIM3
* is pulled up by half of it, so an open part reads code 8 and a pin tied against its pull costs
* tens of nA. The bias is off while VOUT is down, and the keepers hold the pins then.
* Each open pin carries 200 fF to the rail it rests on, or the first inverter couples it halfway
* up the VDDH ramp before its keeper comes on.
xtpb0 tpb1 VSS VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtpb1 tpb2 VSS tpb1 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtpb2 tpb3 VSS tpb2 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtpb3 tbias VSS tpb3 VDDL sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtpbd tbias tbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pull-up bias for TRIM3
xtpun tbias_up tbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtpud tbias_up tbias_up VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim bit 0
xt0pd TRIM0 tbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt0k TRIM0 T0B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt0c TRIM0 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xt0bn T0B TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt0bp T0B TRIM0 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt0n T0 T0B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt0p T0 T0B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim bit 1
xt1pd TRIM1 tbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1k TRIM1 T1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1c TRIM1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xt1bn T1B TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1bp T1B TRIM1 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1n T1 T1B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1p T1 T1B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim bit 2
xt2pd TRIM2 tbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2k TRIM2 T2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2c TRIM2 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xt2bn T2B TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2bp T2B TRIM2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2n T2 T2B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2p T2 T2B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim bit 3, pulled up
xt3pu TRIM3 tbias_up VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3k TRIM3 T3B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3c TRIM3 VDDH sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xt3bn T3B TRIM3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3bp T3B TRIM3 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3n T3 T3B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3p T3 T3B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load
cw_enh ENH VSS 50f
cw_enhb ENHB VSS 50f
cw_enl ENL VSS 10f
cw_tbias tbias VSS 20f
cw_tbias_up tbias_up VSS 20f
cw_t0 T0 VSS 20f
cw_t0b T0B VSS 20f
cw_t1 T1 VSS 20f
cw_t1b T1B VSS 20f
cw_t2 T2 VSS 20f
cw_t2b T2B VSS 20f
cw_t3 T3 VSS 20f
cw_t3b T3B VSS 20f
.ends vdc_inbuf
