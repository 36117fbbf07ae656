* operating point of the pass drive at the corner's supply and load, trim code 8
.include ip/vdc.sp
.include benches/lib/loads.sp
vsup vddh 0 {vdd}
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
let ota = v(xdut.xea.amp)
let pg = v(xdut.pg)
let vsg_follower = v(xdut.pg) - v(xdut.xea.amp)
let vsg_pass = v(vddh) - v(xdut.pg)
echo "ota_v = $&ota"
echo "pg_v = $&pg"
echo "vsg_follower_v = $&vsg_follower"
echo "vsg_pass_v = $&vsg_pass"
echo "vout = $&v(vout)"
.endc
.end
