* VOUT against supply at a fixed load, trim code 8: a slow supply ramp from 3.0 to 5.5 V
* The ramp replaces a DC sweep, whose points each needed gmin stepping (about six minutes a run)
* and at some points of mismatch samples landed on a false state of the res_xhigh_po divider.
* At tt and 1 mA the DC sweep read 3.282 mV and this 20 ms ramp reads 3.617 mV. The excess over the
* DC sweep scales with the supply's slope (ramps of 1 ms and 2 ms read 5.2 and 2.6 mV more), so the
* figure is the DC change plus a few tenths of a millivolt that the slope adds; which inner node
* carries that slope term was not probed. Halving the 5 us step to 2.5 us moves
* the figure by 0.11, 0.13 and 0.07 mV at tt, slow and fast (3.617/3.508, 4.101/4.233, 5.413/5.479 mV).
.include ip/vdc.sp
.include benches/lib/loads.sp
* 10 us rise to 3.0 V from rest, 90 us for the start-up to settle, then 2.5 V over 20 ms; the row
* spans the whole range, so the corner's {vdd} is only the DC value, which a run from rest never uses
vsup vddh 0 dc {vdd} pwl(0 0 10u 3.0 100u 3.0 20.1m 5.5)
xdut vddh 0 vddh 0 0 0 vddh test_en tck tdi vout atest vdc
rtesten test_en 0 50
rtck tck 0 50
rtdi tdi 0 50
vbias vbias 0 5
iload vbias iref {iload}
xload vout 0 iref sram_load
xtester atest 0 tester
.control
save v(vout) v(vddh)
* from every node at 0 V, because the operating point at zero supply can land on a false kV
* solution of the res_xhigh_po model
tran 20n 20.1m 0 5u uic
* table for the datasheet's line curve (rows before 100 us are the start-up)
set wr_singlescale
set wr_vecnames
wrdata line_vout.txt v(vddh) v(vout)
* the worst moment of the ramp, from 3.0 V at 100 us to 5.5 V at 20.1 ms
meas tran vout_max max v(vout) from=100u to=20.1m
meas tran vout_min min v(vout) from=100u to=20.1m
meas tran vout_start find v(vout) at=100u
let dvout = (vout_max - vout_min) * 1000
echo "dvout_mv = $&dvout"
echo "vout_min = $&vout_min"
echo "vout_max = $&vout_max"
echo "vout_start = $&vout_start"
.endc
.end
