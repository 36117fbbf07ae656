* SRAM load stepped 0 to 1 mA and back with 1 us edges, trim code 8
.include ip/vdc.sp
.include benches/lib/loads.sp
vsup vddh 0 {vdd}
xdut vddh 0 vddh 0 0 0 vddh test_en tck tdi vout atest vdc
rtesten test_en 0 50
rtck tck 0 50
rtdi tdi 0 50
vbias vbias 0 5
iload vbias iref pwl(0 0 5u 0 6u 1m 25u 1m 26u 0)
xload vout 0 iref sram_load
xtester atest 0 tester
.control
save v(vout)
* Start from the operating point rather than a supply ramp, which saves 2 minutes. At tt both starts
* read the dip and the peak within 0.6 mV.
* The boosts trip and release within tens of ns of the edge. This 5 ns step and a 2.5 ns step read
* both extremes within 0.3 mV at tt, and a 2 ns step reads them within 0.5 mV at tt and at fast.
tran 5n 45u 0 5n

meas tran vout_before avg v(vout) from=4u to=5u
meas tran vout_min min v(vout) from=5u to=45u
meas tran vout_max max v(vout) from=5u to=45u
meas tran vout_after avg v(vout) from=40u to=45u
echo "vout_min = $&vout_min"
echo "vout_max = $&vout_max"
echo "vout_before = $&vout_before"
echo "vout_after = $&vout_after"
.endc
.end
