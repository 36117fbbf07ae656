* SRAM load stepped 0 to {istep} and back with edges of {tedge}, {cextra} of decoupling beside the 200 pF, trim code 8
.include ip/vdc.sp
.include benches/lib/loads.sp
.param tedge = 1u
.param cextra = 1p
.param istep = 5m
vsup vddh 0 pwl(0 0 10u {vdd})
xdut vddh 0 vddh 0 0 0 vddh test_en tck tdi vout atest vdc
rtesten test_en 0 50
rtck tck 0 50
rtdi tdi 0 50
vbias vbias 0 5
iload vbias iref pwl(0 0 70u 0 {70u + tedge} {istep} 110u {istep} {110u + tedge} 0)
xload vout 0 iref sram_load
xtester atest 0 tester

* added decoupling as one square MIM plate of about 2 fF/um2
.param cside = {sqrt(cextra / 2f)}
xextra vout 0 sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
.control
* start from every node at 0 V, because the operating point at zero supply can land on a false kV solution of the res_xhigh_po model
tran 2n 150u 0 2n uic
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
