* ATEST source select, VREF or VFB onto the test buffer input
.subckt vdc_testmux VDDH VSS VREF VFB SEL SELB MUXO

* VREF path, on while SEL is low
* PMOS carries it at 3.0 V, NMOS helps at high VDDH
xrefp VREF SEL MUXO VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefn VREF SELB MUXO VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VFB path, on while SEL is high
* PMOS well on MUXO, so no body effect when on and no forward junction when off
xfbp VFB SELB MUXO MUXO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfbn VFB SEL MUXO VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load
cw_muxo MUXO VSS 5f
.ends vdc_testmux
