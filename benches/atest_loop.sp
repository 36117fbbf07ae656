* test buffer loop gain as a follower of VREF into the tester, Tian's probe in the feedback wire
.include benches/lib/loads.sp
vsup vddh 0 {vdd}
een enh 0 vddh 0 1
venhb enhb 0 0
xcore vddh 0 enh enhb vref ibea ibtb vdc_core
xrefdiv vref vrefd 0 vdc_refdiv
xea_diode ibea ibea 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamp vddh 0 vref buf_r buf_d enh enhb ibtb vdc_testamp
xtester buf_d 0 tester
vbufprobe buf_r buf_d dc 0 ac 0
ibufinject 0 buf_r dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
op
let err = (v(buf_d) - v(vref)) * 1000
echo "dc_err_mv = $&err"
alter @vbufprobe[acmag] = 1
ac dec 20 10 1g
wrdata loop_buf_v.txt v(buf_d) v(buf_r)
alter @vbufprobe[acmag] = 0
alter @ibufinject[acmag] = 1
ac dec 20 10 1g
wrdata loop_buf_i.txt i(vbufprobe)
.endc
.end
