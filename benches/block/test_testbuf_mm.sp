* vdc_testbuf mismatch bench: DC error at tt for one seed (add .option seed=N)
.include ../../build/models/tt_mm.spice
.include ../../ip/vdc_testamp.sp
.include ../../ip/vdc_testbuf.sp

.param ib=1u
.temp 27

vddh vddh 0 5.0
iref mirror 0 {ib}
xmirror_in mirror mirror vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out ibtb mirror vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
ven en 0 5.0
venb enb 0 0
vin in 0 dc 2.0
xbuf vddh 0 in out en enb ibtb vdc_testbuf
rtester out 0 1meg
ctester out 0 50p

.control
set num_threads=1
let worst = 0
let signed = 0
foreach supply 3.0 5.0 5.5
  alter vddh dc=$supply
  alter ven dc=$supply
  dc vin 1.3 2.6 0.05
  let err = (v(out) - v(in)) * 1000
  let e = vecmax(abs(err))
  if e gt worst
    let worst = e
    let signed = mean(err)
  end
end
echo "mismatch: max |out - in| =" $&worst "mV, mean error" $&signed "mV"
.endc
.end
