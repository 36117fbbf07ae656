* every TRIM pin open, against the same macro with the pins tied low, tied high and tied to code 8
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

* pins tied low, each through its own source to read the pin current
vsupl vddhl 0 pwl(0 0 10u {vdd})
vtriml0 triml0 0 0
vtriml1 triml1 0 0
vtriml2 triml2 0 0
vtriml3 triml3 0 0
xlow vddhl 0 vddhl triml0 triml1 triml2 triml3 testl tckl tdil voutl atestl vdc
rtestl testl 0 50
rtckl tckl 0 50
rtdil tdil 0 50
xloadl voutl 0 0 sram_load
xtesterl atestl 0 tester

* pins tied high, each through its own source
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

* pins tied to code 8, the code that open pins read
vsupc vddhc 0 pwl(0 0 10u {vdd})
xcode vddhc 0 vddhc 0 0 0 vddhc testc tckc tdic voutc atestc vdc
rtestc testc 0 50
rtckc tckc 0 50
rtdic tdic 0 50
xloadc voutc 0 0 sram_load
xtesterc atestc 0 tester

.control
* from every node at 0 V, as in the iq bench. The figures are averages over the last 30 us, and
* halving the 100 ns step moved none of them by more than 1 mV or 1 nA at tt.
tran 20n 160u 0 100n uic
meas tran idd_open avg i(vsupo) from=130u to=160u
meas tran idd_code avg i(vsupc) from=130u to=160u
meas tran vout_open avg v(vouto) from=130u to=160u
let pins_low = i(vtriml0) + i(vtriml1) + i(vtriml2) + i(vtriml3)
meas tran pins_low_avg avg pins_low from=130u to=160u
let pins_high = i(vtrimh0) + i(vtrimh1) + i(vtrimh2) + i(vtrimh3)
meas tran pins_high_avg avg pins_high from=130u to=160u

* open pins against code 8, bit by bit
let half = v(vddho) / 2
let bit_errors = (v(xopen.t0) gt half) + (v(xopen.t1) gt half) + (v(xopen.t2) gt half) + (v(xopen.t3) le half)
meas tran bit_errors_max max bit_errors from=20u to=160u

let iq_open = -idd_open * 1e6
let open_extra = (idd_code - idd_open) * 1e6
let low_pins = pins_low_avg * 1e6
let high_pins = pins_high_avg * 1e6
echo "vout = $&vout_open"
echo "iq_open_ua = $&iq_open"
echo "open_extra_ua = $&open_extra"
echo "low_pins_ua = $&low_pins"
echo "high_pins_ua = $&high_pins"
echo "open_bit_errors = $&bit_errors_max"
.endc
.end
