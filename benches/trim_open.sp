* every TRIM pin open, against the same macro with the pins tied low and tied high
.include ip/vdc.sp
.include benches/lib/loads.sp

* pins open
vsupo vddho 0 pwl(0 0 10u {vdd})
xopen vddho 0 vddho trimo0 trimo1 trimo2 trimo3 testo tcko tdio vouto atesto vdc
rtesto testo 0 50
rtcko tcko 0 50
rtdio tdio 0 50
xloado vouto 0 0 sram_load
xtestero atesto 0 tester

* pins tied low
vsupl vddhl 0 pwl(0 0 10u {vdd})
xlow vddhl 0 vddhl 0 0 0 0 testl tckl tdil voutl atestl vdc
rtestl testl 0 50
rtckl tckl 0 50
rtdil tdil 0 50
xloadl voutl 0 0 sram_load
xtesterl atestl 0 tester

* pins tied high, each through its own source to read the pin current
vsuph vddhh 0 pwl(0 0 10u {vdd})
vtrimh0 vddhh trimh0 0
vtrimh1 vddhh trimh1 0
vtrimh2 vddhh trimh2 0
vtrimh3 vddhh trimh3 0
xhigh vddhh 0 vddhh trimh0 trimh1 trimh2 trimh3 testh tckh tdih vouth atesth vdc
rtesth testh 0 50
rtckh tckh 0 50
rtdih tdih 0 50
xloadh vouth 0 0 sram_load
xtesterh atesth 0 tester

.control
* from every node at 0 V, as in the iq bench. The figures are averages over the last 30 us, and
* halving the 100 ns step left every printed figure unchanged at tt.
tran 20n 160u 0 100n uic
meas tran idd_open avg i(vsupo) from=130u to=160u
meas tran idd_low avg i(vsupl) from=130u to=160u
meas tran vout_open avg v(vouto) from=130u to=160u
let pins_high = i(vtrimh0) + i(vtrimh1) + i(vtrimh2) + i(vtrimh3)
meas tran pins_high_avg avg pins_high from=130u to=160u
let bits_open = (v(xopen.t0) gt v(vddho) / 2) + (v(xopen.t1) gt v(vddho) / 2) + (v(xopen.t2) gt v(vddho) / 2) + (v(xopen.t3) gt v(vddho) / 2)
meas tran bits_open_max max bits_open from=20u to=160u
let iq_open = -idd_open * 1e6
let open_extra = (idd_low - idd_open) * 1e6
let high_pins = pins_high_avg * 1e6
echo "vout = $&vout_open"
echo "iq_open_ua = $&iq_open"
echo "open_extra_ua = $&open_extra"
echo "high_pins_ua = $&high_pins"
echo "open_bits = $&bits_open_max"
.endc
.end
