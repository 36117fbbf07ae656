* SRAM load stepped 0 to 5 mA and back with 1 us edges, trim code 8
.include ip/vdc.sp
.include benches/lib/loads.sp
vsup vddh 0 pwl(0 0 10u {vdd})
xdut vddh 0 vddh 0 0 0 vddh test_en tck tdi vout atest vdc
rtesten test_en 0 50
rtck tck 0 50
rtdi tdi 0 50
vbias vbias 0 5
iload vbias iref pwl(0 0 70u 0 71u 5m 110u 5m 111u 0)
xload vout 0 iref sram_load
xtester atest 0 tester
.control
* start from every node at 0 V, because the operating point at zero supply can land on a false kV solution of the res_xhigh_po model
* The boost paths fire and release within tens of ns as the load comes on. A 20 ns step read the
* dip at tt 25 mV shallower than 2 ns. With the loop as it is now, this 5 ns step and a 2.5 ns step
* agree within 0.5 mV on every extreme at tt and 3.0 V and at slow and 5.5 V, and with a 2 ns step
* at fast and 3.0 V; a 10 ns step read the dip at fast 1.6 mV shallower.
tran 5n 150u 0 5n uic
* table for the datasheet's load-step curve
set wr_singlescale
set wr_vecnames
wrdata load_step_wave.txt v(vout)
meas tran vout_before avg v(vout) from=65u to=70u
meas tran vout_min min v(vout) from=70u to=110u
meas tran vout_apply_max max v(vout) from=70u to=110u
meas tran vout_max max v(vout) from=110u to=150u
meas tran vout_after avg v(vout) from=145u to=150u
echo "vout_min = $&vout_min"
echo "vout_max = $&vout_max"
echo "vout_apply_max = $&vout_apply_max"
echo "vout_before = $&vout_before"
echo "vout_after = $&vout_after"
.endc
.end
