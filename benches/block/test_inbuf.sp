* vdc_inbuf block bench: logic levels and static current
.include ../../build/models/tt.spice
.include ../../ip/vdc_inbuf.sp

.temp 27

vddh vddh 0 5.0
vddl vddl 0 1.8
ven en 0 5.0
vtrim0 trim0 0 0
vtrim1 trim1 0 5.0
vtrim2 trim2 0 0
vtrim3 trim3 0 5.0
xin vddh 0 vddl en trim0 trim1 trim2 trim3 enh enhb enl t0 t0b t1 t1b t2 t2b t3 t3b vdc_inbuf

.control
set num_threads=1
let failures = 0
foreach supply 3.0 5.5
  foreach low 1.62 1.98
    alter vddh dc=$supply
    alter vddl dc=$low

    * EN high, TRIM 1010
    alter ven dc=$supply
    alter vtrim0 dc=0
    alter vtrim1 dc=$supply
    alter vtrim2 dc=0
    alter vtrim3 dc=$supply
    let ok = 0
    op
    let high = $supply - 0.01
    let ok = (v(enh) gt high) * (v(enhb) lt 0.01) * (v(enl) gt ($low - 0.01))
    let ok = ok * (v(t0) lt 0.01) * (v(t0b) gt high) * (v(t1) gt high) * (v(t1b) lt 0.01)
    let ok = ok * (v(t2) lt 0.01) * (v(t2b) gt high) * (v(t3) gt high) * (v(t3b) lt 0.01)
    let i_high = -i(vddh)
    let i_low = -i(vddl)
    echo "vddh $supply V, vddl $low V, en 1, trim 1010: pass" $&ok ", current" $&i_high "A from vddh," $&i_low "A from vddl"
    if ok = 0
      let failures = failures + 1
    end

    * EN low, TRIM 0101
    alter ven dc=0
    alter vtrim0 dc=$supply
    alter vtrim1 dc=0
    alter vtrim2 dc=$supply
    alter vtrim3 dc=0
    let ok = 0
    op
    let high = $supply - 0.01
    let ok = (v(enh) lt 0.01) * (v(enhb) gt high) * (v(enl) lt 0.01)
    let ok = ok * (v(t0) gt high) * (v(t0b) lt 0.01) * (v(t1) lt 0.01) * (v(t1b) gt high)
    let ok = ok * (v(t2) gt high) * (v(t2b) lt 0.01) * (v(t3) lt 0.01) * (v(t3b) gt high)
    let i_high = -i(vddh)
    let i_low = -i(vddl)
    echo "vddh $supply V, vddl $low V, en 0, trim 0101: pass" $&ok ", current" $&i_high "A from vddh," $&i_low "A from vddl"
    if ok = 0
      let failures = failures + 1
    end
  end
end
echo "failures =" $&failures
.endc
.end
