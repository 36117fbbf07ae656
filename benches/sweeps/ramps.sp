* start-up from a supply ramp of {tramp}, EN tied to VDDH, trim code 8, load {iload}
.include ip/vdc.sp
.include benches/lib/loads.sp
.param tramp = 10u
.param iload = 0
.csparam tramp = {tramp}
vsup vddh 0 pwl(0 0 {tramp} {vdd})
xdut vddh 0 vddh 0 0 0 vddh test_en tck tdi vout atest vdc
rtesten test_en 0 50
rtck tck 0 50
rtdi tdi 0 50
vbias vbias 0 5
iload vbias iref {iload}
xload vout 0 iref sram_load
xtester atest 0 tester
.control
* the run lasts the ramp and 110 us after it, with the step scaled to the ramp
let tstop = 1.1 * tramp + 110u
let tmax = 50n * (1 + tramp / 10u)
* start from every node at 0 V, because the operating point at zero supply can land on a false kV solution of the res_xhigh_po model
tran 20n $&tstop 0 $&tmax uic
let vfinal = v(vout)[length(v(vout)) - 1]
let outside = abs(v(vout) - vfinal) gt (0.02 * vfinal)
let settle = vecmax(time * outside) * 1e6
let ramp_us = tramp * 1e6
meas tran vout_peak max v(vout)
echo "ramp_us = $&ramp_us"
echo "settle_us = $&settle"
echo "vout_final = $&vfinal"
echo "vout_peak = $&vout_peak"
.endc
.end
