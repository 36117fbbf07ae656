* vdc_core with vdc_refdiv, VDDH ramp from 0 to 3.0 V in 10 us at tt
.include ../../build/models/tt.spice
.include ../../ip/vdc_core.sp
.include ../../ip/vdc_refdiv.sp

* EN follows VDDH, as vdc_inbuf delivers it
vddh vddh 0 pwl(0 0 10u 3.0)
venh enh 0 pwl(0 0 10u 3.0)
venhb enhb 0 0
xcore vddh 0 enh enhb vref ibea ibtb vdc_core
xdiv vref vrefd 0 vdc_refdiv
xdea ibea ibea 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdtb ibtb ibtb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.temp 27

.control
set num_threads=1
save v(vref) i(vddh)
tran 10n 100u
meas tran vfinal find v(vref) at=100u
let low = 0.98*vfinal
let high = 1.02*vfinal
meas tran t_low when v(vref)=low cross=last
meas tran t_high when v(vref)=high cross=last
meas tran vpeak max v(vref)
meas tran iend find i(vddh) at=100u
.endc
.end
