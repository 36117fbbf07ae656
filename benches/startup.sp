* start-up from a 10 us supply ramp, EN tied to VDDH, trim code 8
.include ip/vdc.sp
.include benches/lib/loads.sp
vsup vddh 0 pwl(0 0 10u {vdd})
xdut vddh 0 vddh 0 0 0 vddh test_en tck tdi vout atest vdc
rtesten test_en 0 50
rtck tck 0 50
rtdi tdi 0 50
vbias vbias 0 5
iload vbias iref {iload}
xload vout 0 iref sram_load
xtester atest 0 tester
.control
* start from every node at 0 V, because the operating point at zero supply can land on a false kV solution of the res_xhigh_po model
tran 20n 120u 0 50n uic
* table for the datasheet's start-up curve
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vddh) v(vout)
let vfinal = v(vout)[length(v(vout)) - 1]
let outside = abs(v(vout) - vfinal) gt (0.02 * vfinal)
let settle = vecmax(time * outside) * 1e6
meas tran vout_peak max v(vout)
echo "settle_us = $&settle"
echo "vout_final = $&vfinal"
echo "vout_peak = $&vout_peak"
.endc
.end
