* regulation loop gain by Tian's method, probes at VFB and at PG, trim code 8
.include ip/vdc.sp
.include benches/lib/loads.sp
vsup vddh 0 {vdd}
vbias vbias 0 5
iload vbias iref {iload}
xload vout 0 iref sram_load
xtester atest 0 tester
rtesten test_en 0 50
rtck tck 0 50
rtdi tdi 0 50

* the top cell's blocks, with the loop opened for the probes
xinbuf vddh 0 vout vddh 0 0 0 vddh enh enhb enl t0 t0b t1 t1b t2 t2b t3 t3b vdc_inbuf
xcore vddh 0 enh enhb vref ibea ibtb vdc_core
xrefdiv vref vrefd 0 vdc_refdiv
xea vddh 0 enh enhb vrefd vfb_r ibea isns pg_d vout vdc_ea
xout vddh 0 pg_r vout vfb_d isns t0 t0b t1 t1b t2 t2b t3 t3b sink vdc_out
xmux vddh 0 vref vfb_d sel selb muxo vdc_testmux
xbuf vddh 0 muxo atest bufen bufenb ibtb vdc_testbuf
xctrl vout 0 tck tdi test_en enl sell bufenl sinkl vdc_ctrl
xlssel vddh 0 vout sell enh sel selb vdc_ls
xlsbuf vddh 0 vout bufenl enh bufen bufenb vdc_ls
xlssink vddh 0 vout sinkl enh sink sinkb vdc_ls
cw_vfb vfb_d 0 20f
cw_pg pg_d 0 50f

* probes
vvfbprobe vfb_r vfb_d dc 0 ac 0
ivfbinject 0 vfb_r dc 0 ac 0
vpgprobe pg_r pg_d dc 0 ac 0
ipginject 0 pg_r dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
echo "vout = $&v(vout)"
alter @vvfbprobe[acmag] = 1
ac dec 20 10 1g
wrdata loop_vfb_v.txt v(vfb_d) v(vfb_r)
alter @vvfbprobe[acmag] = 0
alter @ivfbinject[acmag] = 1
ac dec 20 10 1g
wrdata loop_vfb_i.txt i(vvfbprobe)
alter @ivfbinject[acmag] = 0
alter @vpgprobe[acmag] = 1
ac dec 20 10 1g
wrdata loop_pg_v.txt v(pg_d) v(pg_r)
alter @vpgprobe[acmag] = 0
alter @ipginject[acmag] = 1
ac dec 20 10 1g
wrdata loop_pg_i.txt i(vpgprobe)
.endc
.end
