* vdc_testbuf settling from its off state onto the tester, VREF from the core, tt at 5.0 V
.include ../../build/models/tt.spice
.include ../../build/tt/vdc_core.sp
.include ../../build/tt/vdc_refdiv.sp
.include ../../ip/vdc_testmux.sp
.include ../../ip/vdc_testamp.sp
.include ../../ip/vdc_testbuf.sp
.include ../lib/loads.sp
.param supply=5.0
.temp 27

* reference up from a 10 us ramp
vddh vddh 0 pwl(0 0 10u {supply})
eenh enh 0 vddh 0 1
venhb enhb 0 0
xcore vddh 0 enh enhb vref ibea ibtb vdc_core
xrefdiv vref vrefd 0 vdc_refdiv
xea_diode ibea ibea 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VREF selected, buffer enabled at 30 us, VFB selected at 60 us
* VFB at its nominal 0.65 VREF
vsel sel 0 pwl(0 0 60u 0 60.01u {supply})
esel selb 0 vddh sel 1
efb vfb 0 vref 0 0.65
xmux vddh 0 vref vfb sel selb muxo vdc_testmux
ven en 0 pwl(0 0 30u 0 30.01u {supply})
eenb enb 0 vddh en 1
xbuf vddh 0 muxo atest en enb ibtb vdc_testbuf
xtester atest 0 tester

.control
set num_threads=1
save v(vref) v(vfb) v(atest)
tran 10n 100u

* rise onto VREF, 10 mV from VREF and 1 mV from the settled value
let err = (v(atest) - v(vref)) * 1000
meas tran err_vref find err at=60u
let near = abs(err - err_vref)
meas tran t_10mv when err=-10 cross=last from=30u to=60u
meas tran t_1mv when near=1 cross=last from=30u to=60u
let settle_10mv = t_10mv - 30u
let settle_1mv = t_1mv - 30u
echo "VREF: settle to 10 mV $&settle_10mv s, to 1 mV $&settle_1mv s, error at 60 us $&err_vref mV"

* fall onto VFB
let fall = (v(atest) - v(vfb)) * 1000
meas tran err_vfb find fall at=100u
let close = abs(fall - err_vfb)
meas tran f_10mv when fall=10 cross=last from=60u to=100u
meas tran f_1mv when close=1 cross=last from=60u to=100u
let fall_10mv = f_10mv - 60u
let fall_1mv = f_1mv - 60u
echo "VFB: settle to 10 mV $&fall_10mv s, to 1 mV $&fall_1mv s, error at 100 us $&err_vfb mV"
.endc
.end
