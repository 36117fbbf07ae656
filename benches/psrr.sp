* supply rejection at 100 kHz, trim code 8
.include ip/vdc.sp
.include benches/lib/loads.sp
vsup vddh 0 dc {vdd} ac 1
xdut vddh 0 vddh 0 0 0 vddh test_en tck tdi vout atest vdc
rtesten test_en 0 50
rtck tck 0 50
rtdi tdi 0 50
vbias vbias 0 5
iload vbias iref {iload}
xload vout 0 iref sram_load
xtester atest 0 tester
.control
op
ac dec 20 100 10meg
meas ac gain100k find vdb(vout) at=100k
meas ac gain1k find vdb(vout) at=1k
let psrr = -gain100k
let psrr1k = -gain1k
echo "psrr_db = $&psrr"
echo "psrr_1k_db = $&psrr1k"
.endc
.end
