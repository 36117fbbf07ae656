* EN dropped with VDDH up: a 300 ns low pulse, then EN low for good, no load, trim code 8
.include ip/vdc.sp
.include benches/lib/loads.sp
vsup vddh 0 pwl(0 0 10u {vdd})
ven en_src 0 pwl(0 0 10u {vdd} 70u {vdd} 70.001u 0 70.3u 0 70.301u {vdd} 140u {vdd} 140.001u 0)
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
save v(vout) v(en) v(xdut.vfb) v(xdut.muxo) v(xdut.xmux.well) v(xdut.pg) v(xdut.xea.ov_z) v(xdut.xea.shunt_g) v(xdut.vrefd) v(xdut.vref)
save @m.xdut.xea.xshunt.msky130_fd_pr__nfet_g5v0d10v5[id]
* start from every node at 0 V, because the operating point at zero supply can land on a false kV solution of the res_xhigh_po model
* The 10 ns step limit reads the worst moment: at 5 ns the VOUT figures below moved by less than 0.5 mV (tt, 5.5 V).
tran 5n 180u 0 10n uic

* VOUT through the pulse and the recovery after it
meas tran vout_before avg v(vout) from=65u to=70u
meas tran vout_min min v(vout) from=70u to=140u
meas tran vout_after avg v(vout) from=135u to=140u

* peak up to the end of the lasting disable, which parks the pass drive after the ride-through time
meas tran vout_max max v(vout) from=70u to=180u

* lift of VOUT while EN is low, from amp and PG moving up through Cc and the pass device
meas tran pulse_top max v(vout) from=70u to=70.3u
meas tran hold_before avg v(vout) from=135u to=140u
meas tran hold_top max v(vout) from=140u to=180u
let lift = max(pulse_top - vout_before, hold_top - hold_before) * 1000

* shunt current from the first EN edge to the end
let ishunt = @m.xdut.xea.xshunt.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
meas tran shunt_ua max ishunt from=69u to=180u

* p+ to n-well bias wherever the well is tied to a signal
let fwd_vfb = v(xdut.vfb) - v(xdut.xmux.well)
let fwd_muxo = v(xdut.muxo) - v(xdut.xmux.well)
let fwd_follow = 0 - v(xdut.pg)
let fwd_divider = v(xdut.vrefd) - v(xdut.vref)
meas tran fwd_vfb_max max fwd_vfb from=69u to=180u
meas tran fwd_muxo_max max fwd_muxo from=69u to=180u
meas tran fwd_follow_max max fwd_follow from=69u to=180u
meas tran fwd_divider_max max fwd_divider from=69u to=180u
let worst = max(fwd_vfb_max, fwd_muxo_max)
let worst = max(worst, fwd_follow_max)
let worst = max(worst, fwd_divider_max)

* a junction that stays reverse-biased has no forward bias
let junction = worst
if worst < 0
  let junction = 0
end
echo "vout_min = $&vout_min"
echo "shunt_ua = $&shunt_ua"
echo "junction_v = $&junction"
echo "vout_max = $&vout_max"
echo "lift_mv = $&lift"
echo "p_to_well_v = $&worst"
echo "vout_before = $&vout_before"
echo "vout_after = $&vout_after"
.endc
.end
