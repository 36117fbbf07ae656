* vdc_ctrl gate-level shift test at tt, 1.8 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/vdc_ctrl.sp

.param vio=1.8
.temp 27

vddl vddl 0 {vio}
xctrl vddl 0 tck tdi test_en en sel buf_en sink_en vdc_ctrl

* tester pins through 50 ohm
vtck tck_s 0 pulse(0 {vio} 50n 1n 1n 49n 100n)
rtck tck_s tck 50
vtest test_en_s 0 pwl(0 0 120n 0 121n {vio} 1400n {vio} 1401n 0 1600n 0 1601n {vio})
rtest test_en_s test_en 50
ven en_s 0 pwl(0 {vio} 2100n {vio} 2101n 0)
ren en_s en 50

* words 1011, 0110 (key 0), 1100, then 1111 after a clear
vtdi tdi_s 0 pwl(0 0 100n 0 101n {vio} 200n {vio} 201n 0 300n 0 301n {vio} 500n {vio} 501n 0
+ 600n 0 601n {vio} 800n {vio} 801n 0 900n 0 901n {vio} 1100n {vio} 1101n 0
+ 1600n 0 1601n {vio} 2000n {vio} 2001n 0)
rtdi tdi_s tdi 50

* level shifter inputs
csel sel 0 5f
cbuf buf_en 0 5f
csink sink_en 0 5f

.control
set num_threads=1
tran 0.2n 2200n
let failures = 0
* expected sink, buf, sel at each check time
compose times values 140n 440n 540n 840n 1140n 1340n 1500n 2040n 2180n
compose expected values 0 0 3 3 3 4 0 7 0
let i = 0
while i < length(times)
  let t = times[i]
  meas tran vsel find v(sel) at=$&t
  meas tran vbuf find v(buf_en) at=$&t
  meas tran vsink find v(sink_en) at=$&t
  let code = 4 * (vsink gt 0.9) + 2 * (vbuf gt 0.9) + (vsel gt 0.9)
  if code ne expected[i]
    let failures = failures + 1
    let wanted = expected[i]
    echo "mismatch at" $&t "got" $&code "expected" $&wanted
  end
  let i = i + 1
end
meas tran sel_idle_max max v(sel) from=130n to=445n
meas tran sel_held_min min v(sel) from=460n to=1245n
echo "failures =" $&failures
.endc
.end
