* supply current with no load and test mode off, from a transient
.include ip/vdc.sp
.include benches/lib/loads.sp
vsup vddh 0 pwl(0 0 10u {vdd})
xdut vddh 0 vddh 0 0 0 vddh test_en tck tdi vout atest vdc
rtesten test_en 0 50
rtck tck 0 50
rtdi tdi 0 50
vbias vbias 0 5
iload vbias iref {iload}
xload vout 0 iref sram_load
xtester atest 0 tester
.control
* start from every node at 0 V, because the operating point at zero supply can land on a false kV solution of the res_xhigh_po model
tran 20n 160u 0 100n uic
meas tran idd avg i(vsup) from=130u to=160u
meas tran vout_settled avg v(vout) from=130u to=160u
let iq = -idd * 1e6
echo "iq_ua = $&iq"
echo "vout = $&vout_settled"
.endc
.end
