* start from the low state found by a line sweep at ss with low passives, 4.1 V and -40 C, trim code 8
.include ip/vdc.sp
.include benches/lib/loads.sp
vsup vddh 0 {vdd}
xdut vddh 0 vddh 0 0 0 vddh test_en tck tdi vout atest vdc
rtesten test_en 0 50
rtck tck 0 50
rtdi tdi 0 50
vbias vbias 0 5
iload vbias iref 0
xload vout 0 iref sram_load
xtester atest 0 tester

* core nodes of that state, PMOS side taken from VDDH
* The sweep held ksource at 339 V, where the res_xhigh_po body is past the zero of its
* voltage coefficient and sources current. No physical node of this cell gets there, so
* ksource starts at 3.0 V, the lowest supply.
.ic v(xdut.xcore.pgate)={vdd-1.128} v(xdut.xcore.pcasc)={vdd-1.128}
+ v(xdut.xcore.rc1)={vdd-1.128} v(xdut.xcore.rc2)={vdd-1.128}
+ v(xdut.xcore.p5)={vdd-0.055} v(xdut.xcore.p6)={vdd-0.049} v(xdut.xcore.p7)={vdd-0.056}
+ v(xdut.xcore.p14)={vdd-0.055} v(xdut.xcore.p15)={vdd}
+ v(xdut.xcore.su0)={vdd-1.37} v(xdut.xcore.su1)={vdd-1.445} v(xdut.xcore.su2)={vdd-1.535}
+ v(xdut.xcore.su3)={vdd-1.655} v(xdut.xcore.n4)={vdd-2.087}
+ v(xdut.xcore.kick)=0.951 v(xdut.xcore.inject)=0.0002
+ v(xdut.xcore.ncasc)=0.797 v(xdut.xcore.rn1)=0.795 v(xdut.xcore.rn2)=0.793 v(xdut.xcore.ngate)=0.791
+ v(xdut.xcore.n1)=0.047 v(xdut.xcore.n2)=0.521 v(xdut.xcore.ksource)=3.0 v(xdut.xcore.n8)=0.151
+ v(xdut.vref)=0.64 v(xdut.vrefd)=0.416 v(vout)=0.698

.control
tran 20n 60u 0 50n
meas tran vref_start find v(xdut.vref) at=0
meas tran vref_final avg v(xdut.vref) from=55u to=60u
meas tran vout_final avg v(vout) from=55u to=60u
echo "vref_start = $&vref_start"
echo "vref_final = $&vref_final"
echo "vout_final = $&vout_final"
.endc
.end
