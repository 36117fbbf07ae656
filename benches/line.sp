* VOUT against supply at a fixed load, trim code 8
.include ip/vdc.sp
.include benches/lib/loads.sp
vsup vddh 0 {vdd}
xdut vddh 0 vddh 0 0 0 vddh test_en tck tdi vout atest vdc
rtesten test_en 0 50
rtck tck 0 50
rtdi tdi 0 50
vbias vbias 0 5
iload vbias iref {iload}
xload vout 0 iref sram_load
xtester atest 0 tester
.control
dc vsup 3.0 5.5 0.05
* table for the datasheet's line curve
set wr_singlescale
set wr_vecnames
wrdata line_vout.txt v(vout)
meas dc vout_max max v(vout)
meas dc vout_min min v(vout)
let dvout = (vout_max - vout_min) * 1000
echo "dvout_mv = $&dvout"
echo "vout_min = $&vout_min"
echo "vout_max = $&vout_max"
.endc
.end
