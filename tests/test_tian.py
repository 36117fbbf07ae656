import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import tian  # noqa: E402


def two_pole(gain, f1, f2):
    return lambda f: gain / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def exact_margin(gain, f1, f2):
    a, b = f1 * f1, f2 * f2
    qa, qb, qc = 1 / (a * b), 1 / a + 1 / b, 1 - gain * gain
    x = (-qb + math.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa)
    f = math.sqrt(x)
    return f, 180 - math.degrees(math.atan(f / f1)) - math.degrees(math.atan(f / f2))


def write_probe(folder, name, loop, current_ratio=300.0, points=20, decades=(1, 9)):
    """Write the two wrdata files a deck would give for a known return ratio."""
    freqs = [10 ** (decades[0] + k / points) for k in range((decades[1] - decades[0]) * points + 1)]
    v_rows, i_rows = [], []
    for f in freqs:
        t = loop(f)
        ti = current_ratio * (1 + 0.3j)
        tv = (t * (ti + 2) + 1) / (ti - t)
        vr = 1 / (1 + tv)
        vd = -tv * vr
        ip = ti / (1 + ti)
        v_rows.append(f"{f:.10e} {vd.real:.12e} {vd.imag:.12e} {vr.real:.12e} {vr.imag:.12e}")
        i_rows.append(f"{f:.10e} {ip.real:.12e} {ip.imag:.12e}")
    header_v = f"frequency v({name}_d) v({name}_d) v({name}_r) v({name}_r)"
    header_i = f"frequency i(v{name}probe) i(v{name}probe)"
    (folder / f"loop_{name}_v.txt").write_text("\n".join([header_v] + v_rows) + "\n")
    (folder / f"loop_{name}_i.txt").write_text("\n".join([header_i] + i_rows) + "\n")


def test_two_pole_margin(tmp_path):
    write_probe(tmp_path, "vfb", two_pole(1000, 100, 1e5))
    ugf, pm, gm, _ = tian.probe(tmp_path, "vfb")
    f_exact, pm_exact = exact_margin(1000, 100, 1e5)
    assert pm == pytest.approx(pm_exact, abs=0.3)
    assert ugf == pytest.approx(f_exact, rel=0.01)
    assert gm is None


def test_three_pole_gain_margin(tmp_path):
    loop = lambda f: two_pole(1000, 100, 1e5)(f) / (1 + 1j * f / 1e6)
    write_probe(tmp_path, "pg", loop)
    _, pm, gm, _ = tian.probe(tmp_path, "pg")
    # phase reaches -180 deg where atan(f/1e5) + atan(f/1e6) = 90 deg, at sqrt(1e11) Hz
    f180 = math.sqrt(1e5 * 1e6)
    expected = -20 * math.log10(abs(loop(f180)))
    assert gm == pytest.approx(expected, abs=0.2)
    assert 0 < pm < 60


def test_lower_margin_in_both_orders(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_probe(tmp_path, "vfb", two_pole(1000, 100, 1e5))
    write_probe(tmp_path, "pg", two_pole(1000, 100, 2e4))
    low = exact_margin(1000, 100, 2e4)[1]
    for order in (["vfb", "pg"], ["pg", "vfb"]):
        capsys.readouterr()
        assert tian.main(order) == 0
        out = capsys.readouterr().out
        value = float(next(line for line in out.splitlines() if line.startswith("pm_deg")).split("=")[1])
        assert value == pytest.approx(low, abs=0.3)


def test_positive_feedback_fails(tmp_path):
    write_probe(tmp_path, "vfb", lambda f: -two_pole(1000, 100, 1e5)(f))
    with pytest.raises(tian.LoopError):
        tian.probe(tmp_path, "vfb")


def test_missing_or_garbled_data_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tian.main(["vfb"]) == 1
    write_probe(tmp_path, "vfb", two_pole(1000, 100, 1e5))
    text = (tmp_path / "loop_vfb_v.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "loop_vfb_v.txt").write_text("\n".join(text))
    with pytest.raises(tian.LoopError):
        tian.probe(tmp_path, "vfb")


def test_missing_column_fails(tmp_path):
    write_probe(tmp_path, "vfb", two_pole(1000, 100, 1e5))
    path = tmp_path / "loop_vfb_i.txt"
    path.write_text(path.read_text().replace("i(vvfbprobe)", "i(vother)"))
    with pytest.raises(tian.LoopError):
        tian.probe(tmp_path, "vfb")


def test_against_ngspice(tmp_path):
    """A VCCS loop whose return ratio is g (Ro || Ri), simulated with the deck's probe."""
    deck = tmp_path / "loop.sp"
    deck.write_text("""* tian probe check
gamp vfb_d 0 vfb_r 0 1m
ro vfb_d 0 100k
co vfb_d 0 1n
ri vfb_r 0 1meg
ci vfb_r 0 100p
vvfbprobe vfb_r vfb_d dc 0 ac 0
ivfbinject 0 vfb_r dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
alter @vvfbprobe[acmag] = 1
ac dec 20 1 1e8
wrdata loop_vfb_v.txt v(vfb_d) v(vfb_r)
alter @vvfbprobe[acmag] = 0
alter @ivfbinject[acmag] = 1
ac dec 20 1 1e8
wrdata loop_vfb_i.txt i(vvfbprobe)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    ugf, pm, _, dc = tian.probe(tmp_path, "vfb")
    # one pole at 1/(2 pi (Ro||Ri)(Co+Ci)) and gain g (Ro||Ri) = 90.9
    r_parallel = 1 / (1 / 100e3 + 1 / 1e6)
    pole = 1 / (2 * math.pi * r_parallel * 1.1e-9)
    assert ugf == pytest.approx(pole * math.sqrt(90.909 ** 2 - 1), rel=0.01)
    assert pm == pytest.approx(90, abs=1)
    assert dc == pytest.approx(20 * math.log10(90.909), abs=0.05)


def test_rising_phase_is_read_by_distance_from_minus_one(tmp_path):
    # a zero pair lifts the phase past +180 degrees before the crossing
    loop = lambda f: 1000 * (1 + 1j * f / 1e3) ** 2 / ((1 + 1j * f / 100) * (1 - 1j * f / 2e3) * (1 + 1j * f / 1e6) ** 2)
    write_probe(tmp_path, "pg", loop)
    ugf, pm, _, _ = tian.probe(tmp_path, "pg")
    phase = math.degrees(math.atan2(loop(ugf).imag, loop(ugf).real))
    assert pm == pytest.approx(180 - abs(phase), abs=0.5)
    assert 0 <= pm <= 180


def test_loop_still_above_one_at_the_top_fails(tmp_path):
    write_probe(tmp_path, "vfb", two_pole(1e9, 100, 1e5), decades=(1, 6))
    with pytest.raises(tian.LoopError):
        tian.probe(tmp_path, "vfb")


def test_dc_gain_and_error(tmp_path):
    # read at the lowest frequency written, 10 Hz, a decade below the first pole
    for gain in (1000, 50):
        loop = two_pole(gain, 100, 1e5)
        write_probe(tmp_path, "vfb", loop)
        assert tian.probe(tmp_path, "vfb")[3] == pytest.approx(20 * math.log10(abs(loop(10))), abs=0.01)


def test_lower_dc_gain_in_both_orders(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_probe(tmp_path, "vfb", two_pole(1000, 1e4, 1e6))
    write_probe(tmp_path, "pg", two_pole(199, 1e4, 1e6))
    for order in (["vfb", "pg"], ["pg", "vfb"]):
        capsys.readouterr()
        assert tian.main(order) == 0
        lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(lines["dc_gain_db"]) == pytest.approx(20 * math.log10(199), abs=0.02)
        # 1/(1 + 199) is 0.5 %
        assert float(lines["gain_error_pct"]) == pytest.approx(0.5, rel=1e-3)
