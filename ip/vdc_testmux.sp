* ATEST source select, VREF or VFB onto the test buffer input
.subckt vdc_testmux VDDH VSS VREF VFB SEL SELB MUXO

* VREF path, on while SEL is low
* PMOS carries it at 3.0 V, NMOS helps at high VDDH
xrefp VREF SEL MUXO VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefn VREF SELB MUXO VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VFB path, on while SEL is high
xfbp VFB SELB MUXO well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbn VFB SEL MUXO VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* well of the VFB PMOS
* On MUXO while VFB is selected, so no body effect, and on VDDH otherwise, above both p+ regions.
* A well on MUXO alone was forward-biased by VFB when EN fell, because MUXO follows VREF to 0 V.
* The pull-up is long, so the short overlap of the two at a select change draws little. It sits in
* the VDDH well, since its VDDH p+ would forward-bias into the switched one.
xwell_sel MUXO SELB well well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwell_hi VDDH SEL well VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load
cw_muxo MUXO VSS 5f
cw_well well VSS 5f
.ends vdc_testmux
