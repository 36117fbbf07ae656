* vdc_core with vdc_refdiv, operating point and saturation margins at tt
.include ../../build/models/tt.spice
.include ../../ip/vdc_core.sp
.include ../../ip/vdc_refdiv.sp

vddh vddh 0 5.0
venh enh 0 5.0
venhb enhb 0 0
xcore vddh 0 enh enhb vref ibea ibtb vdc_core
xdiv vref vrefd 0 vdc_refdiv

* neighbour diodes on the bias outputs
xdea ibea ibea 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdtb ibtb ibtb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The default Newton limit lets gmin stepping park the divider at kV.
.option itl1=500
.temp 27

.control
set num_threads=1
op
let idd = -i(vddh)
let iref = @m.xcore.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let ibea = @m.xcore.xm16a.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xcore.xm16b.msky130_fd_pr__pfet_g5v0d10v5[id]
let ibtb = @m.xcore.xm17.msky130_fd_pr__pfet_g5v0d10v5[id]
let margin1 = abs(@m.xcore.xm1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xcore.xm1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin2 = abs(@m.xcore.xm2a.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xcore.xm2a.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
let margin6 = abs(@m.xcore.xm6.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xcore.xm6.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin7 = abs(@m.xcore.xm7a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xcore.xm7a.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let margin11 = abs(@m.xcore.xm11a.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xcore.xm11a.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
print v(vref) v(vrefd) idd iref ibea ibtb
print margin1 margin2 margin6 margin7 margin11
.endc
.end
