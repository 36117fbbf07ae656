* supply rejection at 100 kHz and its worst point from 1 kHz to 10 MHz, trim code 8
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
* 50 points a decade, so that a narrow peak near the loop's crossover is not stepped over
ac dec 50 100 10meg
meas ac gain100k find vdb(vout) at=100k
meas ac gain1k find vdb(vout) at=1k
meas ac gain_peak max vdb(vout) from=1k to=10meg
meas ac peak_hz max_at vdb(vout) from=1k to=10meg
let psrr = -gain100k
let psrr1k = -gain1k
let psrr_min = -gain_peak
let peak_khz = peak_hz / 1000
echo "psrr_db = $&psrr"
echo "psrr_1k_db = $&psrr1k"
echo "psrr_min_db = $&psrr_min"
echo "psrr_min_khz = $&peak_khz"
.endc
.end
