* vdc_inbuf block bench: trip points, pull-downs and supply current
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
itleak vddh trim0 dc 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3drive 0 0
rtrim3 trim3drive trim3 1k
itleak3 trim3 0 dc 0
xin vddh 0 vddl en trim0 trim1 trim2 trim3 enh enhb enl t0 t0b t1 t1b t2 t2b t3 t3b vdc_inbuf

* power-up with every TRIM pin open and VOUT still down, TRIM0 and TRIM3 each with 100 nA of
* pad leakage against their pull at 5.5 V
vramp ramp 0 pwl(0 0 10u 1)
eramp vddhr 0 ramp 0 1
rrleak vddhr rtrim0 55meg
rrleak3 rtrim3 0 55meg
xramp vddhr 0 0 ren rtrim0 rtrim1 rtrim2 rtrim3 renh renhb renl rt0 rt0b rt1 rt1b rt2 rt2b rt3 rt3b vdc_inbuf

.control
set num_threads=1
let failures = 0
* created before the first analysis, so they live in the const plot and outlast each op
let trim_code = 0
let cost_max = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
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

  * TRIM3 swept down, against its keeper
  dc vtrim3 $supply 0 -0.005
  meas dc trim3_trip find v(trim3) when v(t3)=$&half cross=1
  meas dc trim3_high find v(trim3) when v(t3)=$&high_edge cross=1
  meas dc trim3_low find v(trim3) when v(t3)=$&low_edge cross=1
  let keeper_current = i(vtrim3)
  let keeper_max = vecmax(keeper_current)
  echo "vddh $supply V: trim3 falling trip" $&trim3_trip "V, t3 leaves 90 % at" $&trim3_high "V, reaches 10 % at" $&trim3_low "V, peak keeper current" $&keeper_max "A"
  if (trim3_low lt vil) + (trim3_high gt vih)
    echo "vddh $supply V: trim3 edges outside VIL" $&vil "V and VIH" $&vih "V"
    let failures = failures + 1
  end
  alter vtrim3 dc=0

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
  alter ileak dc=0
  alter rdrive 1k

  * TRIM0 driven high, pull-down current
  alter rtrim0 1k
  alter vtrim0 dc=$supply
  op
  let trim_pulldown = -i(vtrim0)
  let bias_current = -i(vddl)
  let ok = (v(t0) gt ($supply - 0.01)) * (trim_pulldown lt 200n)
  echo "vddh $supply V: trim0 driven high, pull-down current" $&trim_pulldown "A, bias current" $&bias_current "A from vddl"
  if ok = 0
    let failures = failures + 1
  end

  * TRIM0 open, then with 5 nA of leakage, below the weakest pull-down
  alter vtrim0 dc=0
  alter rtrim0 1e15
  op
  let open_trim = v(trim0)
  let ok = (v(trim0) lt vil) * (v(t0) lt 0.01)
  echo "vddh $supply V: trim0 open at" $&open_trim "V"
  if ok = 0
    let failures = failures + 1
  end
  alter itleak dc=5n
  op
  let leak_trim = v(trim0)
  let ok = (v(trim0) lt vil) * (v(t0) lt 0.01)
  echo "vddh $supply V: trim0 open with 5 nA leakage at" $&leak_trim "V"
  if ok = 0
    let failures = failures + 1
  end
  alter itleak dc=0
  alter rtrim0 1k

  * TRIM3 driven low, pull-up current
  op
  let trim_pullup = i(vtrim3)
  let pullup_bias = -i(vddh) - trim_pullup
  let ok = (v(t3) lt 0.01) * (trim_pullup lt 200n)
  echo "vddh $supply V: trim3 driven low, pull-up current" $&trim_pullup "A, other vddh current" $&pullup_bias "A"
  if ok = 0
    let failures = failures + 1
  end

  * TRIM3 open, then with 5 nA of leakage to VSS
  alter rtrim3 1e15
  op
  let open_trim3 = v(trim3)
  let ok = (v(trim3) gt vih) * (v(t3) gt ($supply - 0.01))
  echo "vddh $supply V: trim3 open at" $&open_trim3 "V"
  if ok = 0
    let failures = failures + 1
  end
  alter itleak3 dc=5n
  op
  let leak_trim3 = v(trim3)
  let ok = (v(trim3) gt vih) * (v(t3) gt ($supply - 0.01))
  echo "vddh $supply V: trim3 open with 5 nA leakage at" $&leak_trim3 "V"
  if ok = 0
    let failures = failures + 1
  end
  alter itleak3 dc=0
  alter rtrim3 1k

  * every code tied, VDDH current of the block and the pins tied high together
  let trim_code = 0
  let cost_max = 0
  while trim_code lt 16
    let bit3 = floor(trim_code / 8)
    let bit2 = floor(trim_code / 4) - 2 * bit3
    let bit1 = floor(trim_code / 2) - 2 * floor(trim_code / 4)
    let bit0 = trim_code - 2 * floor(trim_code / 2)
    let level0 = bit0 * $supply
    let level1 = bit1 * $supply
    let level2 = bit2 * $supply
    let level3 = bit3 * $supply
    alter vtrim0 dc=$&level0
    alter vtrim1 dc=$&level1
    alter vtrim2 dc=$&level2
    alter vtrim3 dc=$&level3
    op
    let cost = -i(vddh) - bit0 * i(vtrim0) - bit1 * i(vtrim1) - bit2 * i(vtrim2) - bit3 * i(vtrim3)
    let bias_current = -i(vddl)
    let read = (v(t0) gt half) + 2 * (v(t1) gt half) + 4 * (v(t2) gt half) + 8 * (v(t3) gt half)
    echo "vddh $supply V: code" $&trim_code "tied, vddh current" $&cost "A, vddl current" $&bias_current "A, reads" $&read
    if cost gt cost_max
      let cost_max = cost
    end
    if (read ne trim_code) + (cost gt 500n)
      let failures = failures + 1
    end
    let trim_code = trim_code + 1
  end
  echo "vddh $supply V: largest vddh current over the tied codes" $&cost_max "A"
  alter vtrim0 dc=0
  alter vtrim1 dc=0
  alter vtrim2 dc=0
  alter vtrim3 dc=0

  * open TRIM pins through the supply ramp
  * halving the 10 ns step moved no ramp figure by more than 0.2 mV at tt or fast
  alter @eramp[gain] = $supply
  tran 10n 20u 0 10n uic
  meas tran ramp_pin_max max v(rtrim0)
  meas tran ramp_coupled_max max v(rtrim1)
  meas tran ramp_bit_max max v(rt0)
  let ramp_bits = v(rt0) + v(rt1) + v(rt2)
  meas tran ramp_bits_max max ramp_bits from=10u to=20u
  let ramp_gap3 = v(vddhr) - v(rtrim3)
  meas tran ramp_gap3_max max ramp_gap3
  let ramp_bit3_gap = v(vddhr) - v(rt3)
  meas tran ramp_bit3_gap_max max ramp_bit3_gap from=10u to=20u
  echo "vddh $supply V ramp: trim0 with leakage peaks at" $&ramp_pin_max "V, trim1 at" $&ramp_coupled_max "V, t0 at" $&ramp_bit_max "V"
  echo "vddh $supply V ramp: trim3 with leakage at most" $&ramp_gap3_max "V below vddh, t3 at most" $&ramp_bit3_gap_max "V below vddh after the ramp"
  if (ramp_bits_max gt 0.01) + (ramp_bit3_gap_max gt 0.01)
    let failures = failures + 1
  end
end
echo "failures =" $&failures
.endc
.end
