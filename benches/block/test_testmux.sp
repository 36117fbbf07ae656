* vdc_testmux block bench: select, settling and disturbance of VREF and VFB
.include ../../build/models/tt.spice
.include ../../ip/vdc_testmux.sp
.include ../../ip/vdc_testamp.sp
.include ../../ip/vdc_testbuf.sp

* corner: tt 1u 27, slow 0.39u -40, fast 3.1u 125
.param ib=1u vdd=5.0 vref=2.4 vfb=1.5
.temp 27

vddh vddh 0 {vdd}

* VREF and VFB with the source impedance of the core and of the divider tap
vrefsrc vref_ideal 0 {vref}
rref vref_ideal vref 200k
cref vref 0 1p
vfbsrc vfb_ideal 0 {vfb}
rfb vfb_ideal vfb 50k
cfb vfb 0 0.5p

* SEL high from 20 us to 60 us
vsel sel 0 pwl(0 0 20u 0 20.001u {vdd} 60u {vdd} 60.001u 0)
vselb selb 0 pwl(0 {vdd} 20u {vdd} 20.001u 0 60u 0 60.001u {vdd})
xmux vddh 0 vref vfb sel selb muxo vdc_testmux

* test buffer as the load, enabled
iref mirror 0 {ib}
xmirror_in mirror mirror vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out ibtb mirror vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuf vddh 0 muxo atest vddh 0 ibtb vdc_testbuf
rtester atest 0 1meg
ctester atest 0 50p

.control
set num_threads=1
tran 10n 100u
* settled errors and disturbance
meas tran ref_sel find v(muxo) at=19u
meas tran ref_node find v(vref) at=19u
meas tran fb_sel find v(muxo) at=59u
meas tran fb_node find v(vfb) at=59u
meas tran ref_back find v(muxo) at=99u
let ref_err = (ref_sel - ref_node) * 1e6
let fb_err = (fb_sel - fb_node) * 1e6
meas tran ref_source find v(vref_ideal) at=19u
meas tran fb_source find v(vfb_ideal) at=59u
let ref_shift = (ref_node - ref_source) * 1e6
let fb_shift = (fb_node - fb_source) * 1e6
echo "VREF selected: muxo - vref =" $&ref_err "uV, vref moved" $&ref_shift "uV"
echo "VFB selected: muxo - vfb =" $&fb_err "uV, vfb moved" $&fb_shift "uV"

* switching glitches
meas tran ref_peak max v(vref) from=19.9u to=99u
meas tran ref_dip min v(vref) from=19.9u to=99u
meas tran fb_peak max v(vfb) from=19.9u to=99u
meas tran fb_dip min v(vfb) from=19.9u to=99u
let ref_glitch = max(ref_peak - ref_node, ref_node - ref_dip) * 1000
let fb_glitch = max(fb_peak - fb_node, fb_node - fb_dip) * 1000
echo "largest glitch at a select edge: vref" $&ref_glitch "mV, vfb" $&fb_glitch "mV"

* The glitches are mostly charge sharing with MUXO, so also report its charge.
let i_fb = (v(vfb_ideal) - v(vfb)) / 50k
let q_all = integ(i_fb)
meas tran q_before find q_all at=19.9u
meas tran q_after find q_all at=59u
let q_edge = (q_after - q_before) * 1e15
echo "charge drawn from vfb after the select edge" $&q_edge "fC"

* settling of MUXO to 1 mV
let fb_band = abs(v(muxo) - fb_node)
meas tran fb_settle when fb_band=1m fall=last from=20u to=59u
let fb_settle_us = (fb_settle - 20u) * 1e6
meas tran atest_fb find v(atest) at=59u
let atest_err = (atest_fb - fb_node) * 1000
echo "muxo within 1 mV of vfb after" $&fb_settle_us "us, atest - vfb =" $&atest_err "mV"
.endc
.end
