* vdc_testbuf block bench: DC error, loop phase margin and off state
.include ../../build/models/tt.spice
.include ../../ip/vdc_testamp.sp
.include ../../ip/vdc_testbuf.sp

* corner: tt 1u 27, slow 0.39u -40, fast 3.1u 125
.param ib=1u
.temp 27

vddh vddh 0 5.0

* core mirror output, saturates when the buffer opens its diode
iref mirror 0 {ib}
xmirror_in mirror mirror vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out ibtb mirror vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
ven en 0 5.0
venb enb 0 0
vin in 0 dc 2.0 ac 1
xbuf vddh 0 in out en enb ibtb vdc_testbuf

* tester
rtester out 0 1meg
ctester out 0 50p

.control
set num_threads=1
let worst_err = 0
let worst_pm = 180
foreach supply 3.0 5.5
  alter vddh dc=$supply
  alter ven dc=$supply

  * DC error
  dc vin 1.3 2.6 0.05
  let err = abs(v(out) - v(in))
  let e = vecmax(err) * 1000
  echo "vddh $supply V: max |out - in| =" $&e "mV"
  if e gt worst_err
    let worst_err = e
  end

  * loop gain from the closed loop, T = H / (1 - H)
  foreach level 1.3 2.0 2.6
    alter vin dc=$level
    ac dec 20 10 100meg
    let t = v(out) / (1 - v(out))
    let mag = db(t)
    let phase = 180 / pi * cph(t)
    meas ac f_unity when mag=0
    meas ac phase_unity find phase when mag=0
    let pm = 180 + phase_unity
    echo "vddh $supply V, in $level V: unity" $&f_unity "Hz, pm" $&pm "deg"
    if pm lt worst_pm
      let worst_pm = pm
    end
  end
  alter vin dc=2.0
end
echo "worst |error| =" $&worst_err "mV, worst pm =" $&worst_pm "deg"

* off state
alter vddh dc=5.5
alter ven dc=0
alter venb dc=5.5
alter vin dc=2.6
op
let i_off = -i(vddh) - @iref[current]
let v_out = v(out)
let v_ibtb = v(ibtb)
echo "disabled: supply current less the reference =" $&i_off "A, out =" $&v_out "V, ibtb =" $&v_ibtb "V"
.endc
.end
