* EN raised with VDDH already up, trim code 8
.include ip/vdc.sp
.include benches/lib/loads.sp
vsup vddh 0 pwl(0 0 10u {vdd})
ven en_src 0 pwl(0 0 30u 0 30.001u {vdd})
ren en_src en 50
xdut vddh 0 en 0 0 0 vddh test_en tck tdi vout atest vdc
rtesten test_en 0 50
rtck tck 0 50
rtdi tdi 0 50
vbias vbias 0 5
iload vbias iref 0
xload vout 0 iref sram_load
xtester atest 0 tester
.control
* start from every node at 0 V, because the operating point at zero supply can land on a false kV solution of the res_xhigh_po model
tran 20n 130u 0 50n uic
meas tran vout_off max v(vout) from=20u to=30u
meas tran vout_peak max v(vout) from=30u to=130u
meas tran vout_final avg v(vout) from=125u to=130u
meas tran vref_peak max v(xdut.vref) from=30u to=130u
meas tran vref_final avg v(xdut.vref) from=125u to=130u
let vref_over = (vref_peak / vref_final - 1) * 100
echo "vout_peak = $&vout_peak"
echo "vout_off = $&vout_off"
echo "vout_final = $&vout_final"
echo "vref_peak = $&vref_peak"
echo "vref_overshoot_pct = $&vref_over"
.endc
.end
