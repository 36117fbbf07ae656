* vdc_ls block bench: trip point, static current, enable, VDDL ramp and delay
.include ../../build/models/tt.spice
.include ../../ip/vdc_ls.sp

.temp 27

vddh vddh 0 5.0
vddl vddl 0 1.8
vin in 0 0
venh enh 0 5.0
xls vddh 0 vddl in enh out outb vdc_ls

* inputs of the test buffer or the mux as load
cout out 0 20f
coutb outb 0 20f

.control
set num_threads=1
let worst_high = 10
foreach supply 3.0 5.5
  alter vddh dc=$supply
  alter venh dc=$supply
  foreach low 1.62 1.98
    alter vddl dc=$low

    * static current with IN low and high
    alter vin dc=0
    op
    let i_low = -i(vddh)
    let out_low = v(out)
    echo "vddh $supply V, vddl $low V, in low: out =" $&out_low "V, supply current" $&i_low "A"
    alter vin dc=$low
    op
    let i_high = -i(vddh)
    let out_high = v(out)
    echo "vddh $supply V, vddl $low V, in high: out =" $&out_high "V, supply current" $&i_high "A"

    * trip point of IN
    dc vin 0 $low 0.005
    let half = $supply / 2
    meas dc trip when v(out)=half cross=1
    echo "vddh $supply V, vddl $low V: trip point of in" $&trip "V"
    if trip lt worst_high
      let worst_high = trip
    end
  end
end
echo "lowest trip point =" $&worst_high "V"

* disabled by ENH
alter vddh dc=5.5
alter vddl dc=1.98
alter vin dc=1.98
alter venh dc=0
op
let out_off = v(out)
let i_off = -i(vddh)
echo "enh low, in high: out =" $&out_off "V, supply current" $&i_off "A"

* VDDL ramp with IN tied to VDDL, the worst case of a controller that wakes up high
alter venh dc=5.5
alter @vddl[pwl] = [ 0 0 10u 1.98 ]
alter @vin[pwl] = [ 0 0 10u 1.98 ]
tran 10n 12u
meas tran ramp_trip when v(out)=2.75 rise=1
let vddl_at_trip = ramp_trip / 10u * 1.98
echo "vddl ramp with in = vddl: out rises when vddl reaches" $&vddl_at_trip "V"
.endc
.end
