* ISSEL-VDC top cell
.subckt vdc VDDH VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TEST_EN TCK TDI VOUT ATEST

* enables and trim
xinbuf VDDH VSS VOUT EN TRIM0 TRIM1 TRIM2 TRIM3 ENH ENHB ENL T0 T0B T1 T1B T2 T2B T3 T3B vdc_inbuf

* reference
xcore VDDH VSS ENH ENHB VREF IBEA IBTB vdc_core
xrefdiv VREF VREFD VSS vdc_refdiv

* regulation loop
xea VDDH VSS ENH ENHB VREFD VFB IBEA ISNS PG VOUT vdc_ea
xout VDDH VSS PG VOUT VFB ISNS T0 T0B T1 T1B T2 T2B T3 T3B SINK vdc_out

* test path
xmux VDDH VSS VREF VFB SEL SELB MUXO vdc_testmux
xbuf VDDH VSS MUXO ATEST BUFEN BUFENB IBTB vdc_testbuf

* controller and level shifters
xctrl VOUT VSS TCK TDI TEST_EN ENL SELL BUFENL SINKL vdc_ctrl
xlssel VDDH VSS VOUT SELL ENH SEL SELB vdc_ls
xlsbuf VDDH VSS VOUT BUFENL ENH BUFEN BUFENB vdc_ls
xlssink VDDH VSS VOUT SINKL ENH SINK SINKB vdc_ls

* estimated wire load
cw_vref VREF VSS 20f
cw_vrefd VREFD VSS 10f
cw_vfb VFB VSS 20f
cw_pg PG VSS 50f
cw_ibea IBEA VSS 20f
cw_ibtb IBTB VSS 20f
cw_isns ISNS VSS 20f
cw_muxo MUXO VSS 10f
cw_atest ATEST VSS 50f
.ends vdc
