* VDDH stepped by {vstep} toward the middle of the range and back with 1 us edges, SRAM load at {iload}, trim code 8
.include ip/vdc.sp
.include benches/lib/loads.sp
.param vstep = 0.5
* up from the low end of the range, down from the high end
.param direction = {vdd < 4 ? 1 : -1}
vsup vddh 0 pwl(0 0 10u {vdd} 70u {vdd} 71u {vdd + direction * vstep} 95u {vdd + direction * vstep} 96u {vdd})
xdut vddh 0 vddh 0 0 0 vddh test_en tck tdi vout atest vdc
rtesten test_en 0 50
rtck tck 0 50
rtdi tdi 0 50
vbias vbias 0 5
iload vbias iref {iload}
xload vout 0 iref sram_load
xtester atest 0 tester
.control
save v(vout) v(vddh)
* Start from every node at 0 V, because the operating point at zero supply can land on a false kV
* solution of the res_xhigh_po model. A start from the operating point at full supply read the peak
* of the rising edge 2.6 mV higher at tt, so this bench keeps the supply ramp.
* Halving this 10 ns step moves no extreme by more than 0.7 mV at tt (3.0 V, no load), at slow
* (5.5 V, 5 mA) and at fast (3.0 V, 5 mA).
tran 10n 120u 0 10n uic

* table for the sweeps record
set wr_singlescale
set wr_vecnames
wrdata line_step_wave.txt v(vout) v(vddh)

meas tran vout_before avg v(vout) from=65u to=70u
meas tran vout_after avg v(vout) from=115u to=120u

* the whole run, and each edge with the recovery after it
meas tran vout_min min v(vout) from=70u to=120u
meas tran vout_max max v(vout) from=70u to=120u
meas tran vout_first_min min v(vout) from=70u to=95u
meas tran vout_first_max max v(vout) from=70u to=95u
meas tran vout_second_min min v(vout) from=95u to=120u
meas tran vout_second_max max v(vout) from=95u to=120u
echo "vout_min = $&vout_min"
echo "vout_max = $&vout_max"
echo "vout_first_min = $&vout_first_min"
echo "vout_first_max = $&vout_first_max"
echo "vout_second_min = $&vout_second_min"
echo "vout_second_max = $&vout_second_max"
echo "vout_before = $&vout_before"
echo "vout_after = $&vout_after"
.endc
.end
