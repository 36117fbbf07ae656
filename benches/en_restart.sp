* EN low for 3 us and later for 30 us with VDDH up, no load, trim code 8
.include ip/vdc.sp
.include benches/lib/loads.sp
vsup vddh 0 pwl(0 0 10u {vdd})
ven en_src 0 pwl(0 0 10u {vdd} 70u {vdd} 70.001u 0 73u 0 73.001u {vdd} 100u {vdd} 100.001u 0 130u 0 130.001u {vdd})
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
save v(vout) v(en)
save @m.xdut.xea.xshunt.msky130_fd_pr__nfet_g5v0d10v5[id]
* start from every node at 0 V, because the operating point at zero supply can land on a false kV solution of the res_xhigh_po model
* The 10 ns step limit reads the worst moment: at 5 ns the VOUT figures below moved by less than 1 mV (tt, 5.5 V).
* The shunt peak after the 30 us pulse moved from 1394 to 1514 uA, far over its limit either way.
tran 5n 175u 0 10n uic

* VOUT floor through the 3 us pulse, which the loop rides through
* The 30 us pulse is a real disable: VOUT decays on the divider and is only judged on its restart peak.
meas tran vout_before avg v(vout) from=65u to=70u
meas tran vout_min min v(vout) from=70u to=100u
meas tran vout_max max v(vout) from=70u to=175u
meas tran vout_restart find v(vout) at=130u
meas tran vout_after avg v(vout) from=170u to=175u

* lift of VOUT while EN is low
meas tran short_top max v(vout) from=70u to=73u
meas tran long_before avg v(vout) from=95u to=100u
meas tran long_top max v(vout) from=100u to=130u
let lift = max(short_top - vout_before, long_top - long_before) * 1000

* shunt current from the first EN edge to the end
let ishunt = @m.xdut.xea.xshunt.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
meas tran shunt_ua max ishunt from=69u to=175u
echo "vout_min = $&vout_min"
echo "vout_max = $&vout_max"
echo "shunt_ua = $&shunt_ua"
echo "lift_mv = $&lift"
echo "vout_restart = $&vout_restart"
echo "vout_before = $&vout_before"
echo "vout_after = $&vout_after"
.endc
.end
