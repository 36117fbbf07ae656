* vdc_inbuf block bench: trip points, enable pull-down and supply current
.include ../../build/models/tt.spice
.include ../../ip/vdc_inbuf.sp

.temp 27

vddh vddh 0 5.0
vddl vddl 0 1.8
ven endrive 0 0
rdrive endrive en 1k
ileak vddh en dc 0
vtrim0 trim0drive 0 0
rtrim0 trim0drive trim0 1k
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
xin vddh 0 vddl en trim0 trim1 trim2 trim3 enh enhb enl t0 t0b t1 t1b t2 t2b t3 t3b vdc_inbuf

.control
set num_threads=1
let failures = 0
foreach supply 3.0 5.5
  alter vddh dc=$supply
  let low_edge = 0.1 * $supply
  let high_edge = 0.9 * $supply
  let half = 0.5 * $supply
  let vil = 0.3 * $supply
  let vih = 0.7 * $supply

  * EN swept through the driver
  alter rdrive 1k
  alter ileak dc=0
  dc ven 0 $supply 0.005
  meas dc en_trip find v(en) when v(enh)=$&half cross=1
  meas dc en_low find v(en) when v(enh)=$&low_edge cross=1
  meas dc en_high find v(en) when v(enh)=$&high_edge cross=1
  let crowbar = -i(vddh)
  let crowbar_max = vecmax(crowbar)
  echo "vddh $supply V: en trip" $&en_trip "V, enh leaves 10 % at" $&en_low "V, reaches 90 % at" $&en_high "V, peak vddh current" $&crowbar_max "A"
  if (en_low lt vil) + (en_high gt vih)
    echo "vddh $supply V: en edges outside VIL" $&vil "V and VIH" $&vih "V"
    let failures = failures + 1
  end

  * TRIM0 swept the same way
  dc vtrim0 0 $supply 0.005
  meas dc trim_trip find v(trim0) when v(t0)=$&half cross=1
  meas dc trim_low find v(trim0) when v(t0)=$&low_edge cross=1
  meas dc trim_high find v(trim0) when v(t0)=$&high_edge cross=1
  echo "vddh $supply V: trim0 trip" $&trim_trip "V, t0 leaves 10 % at" $&trim_low "V, reaches 90 % at" $&trim_high "V"
  if (trim_low lt vil) + (trim_high gt vih)
    echo "vddh $supply V: trim0 edges outside VIL" $&vil "V and VIH" $&vih "V"
    let failures = failures + 1
  end

  * EN driven high, pull-down current
  alter ven dc=$supply
  op
  let pulldown = -i(ven)
  let enh_level = v(enh)
  let ok = enh_level gt ($supply - 0.01)
  echo "vddh $supply V: en driven high, pull-down current" $&pulldown "A, enh at" $&enh_level "V"
  if ok = 0
    let failures = failures + 1
  end

  * open pin, then open pin with 100 nA of pad leakage from VDDH
  alter rdrive 1e15
  op
  let open_en = v(en)
  let open_current = -i(vddh)
  let ok = (v(en) lt vil) * (v(enh) lt 0.01)
  echo "vddh $supply V: en open at" $&open_en "V, vddh current" $&open_current "A"
  if ok = 0
    let failures = failures + 1
  end
  alter ileak dc=100n
  op
  let leak_en = v(en)
  let ok = (v(en) lt vil) * (v(enh) lt 0.01)
  echo "vddh $supply V: en open with 100 nA leakage at" $&leak_en "V"
  if ok = 0
    let failures = failures + 1
  end
  alter ven dc=0
end
echo "failures =" $&failures
.endc
.end
