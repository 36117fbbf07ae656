* ATEST against the VREF node in test mode, untrimmed (code 8)
.include ip/vdc.sp
.include benches/lib/loads.sp
vsup vddh 0 pwl(0 0 10u {vdd})
xdut vddh 0 vddh 0 0 0 vddh test_en tck tdi vout atest vdc
* TEST_EN at 60 us, then the word 1 0 1 0 (key, no sink, buffer on, VREF) at 10 MHz
vtesten testen_src 0 pwl(0 0 60u 0 60.001u {vio})
rtesten testen_src test_en 50
vtck tck_src 0 pwl(0 0 61.05u 0 61.051u {vio} 61.099u {vio} 61.1u 0 61.15u 0 61.151u {vio} 61.199u {vio} 61.2u 0
+ 61.25u 0 61.251u {vio} 61.299u {vio} 61.3u 0 61.35u 0 61.351u {vio} 61.399u {vio} 61.4u 0)
rtck tck_src tck 50
vtdi tdi_src 0 pwl(0 0 61u 0 61.001u {vio} 61.1u {vio} 61.101u 0 61.2u 0 61.201u {vio} 61.3u {vio} 61.301u 0)
rtdi tdi_src tdi 50
vbias vbias 0 5
iload vbias iref 0
xload vout 0 iref sram_load
xtester atest 0 tester
* a tighter truncation error keeps the controller's flops from missing a TCK edge
.option trtol=1
.control
* start from every node at 0 V, because the operating point at zero supply can land on a false kV solution of the res_xhigh_po model
tran 20n 100u 0 50n uic
meas tran atest_avg avg v(atest) from=95u to=100u
meas tran vref_avg avg v(xdut.vref) from=95u to=100u
let err = abs(atest_avg - vref_avg) * 1000
let signed = (atest_avg - vref_avg) * 1000
echo "err_mv = $&err"
echo "signed_err_mv = $&signed"
echo "vref = $&vref_avg"
.endc
.end
