import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sheet  # noqa: E402
import vdcsim  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_parse_figures_keeps_order_and_skips_other_lines():
    log = "Circuit: x\nvout = 1.80100\nnoise: 3\nvout = 1.79\n iq_ua = 4.2e+01 \nvref = nan\n"
    figures = vdcsim.parse_figures(log)
    assert figures["vout"] == [1.801, 1.79]
    assert figures["iq_ua"] == [42.0]
    assert math.isnan(figures["vref"][0])
    assert "noise" not in figures
    with pytest.raises(vdcsim.BenchError):
        vdcsim.parse_figures("vout = 1.2.3\n")


def test_choose_trim_nearest_in_both_orders():
    table = {5: 1.70, 6: 1.78, 7: 1.83, 8: 1.86}
    assert vdcsim.choose_trim(table) == 6
    assert vdcsim.choose_trim(dict(reversed(list(table.items())))) == 6
    assert vdcsim.choose_trim({3: 1.81, 9: 1.795}) == 9
    assert vdcsim.choose_trim({9: 1.795, 3: 1.81}) == 9


def test_choose_trim_tie_takes_the_lower_code():
    assert vdcsim.choose_trim({4: 1.79, 2: 1.81}) == 2


def test_choose_trim_rejects_missing_or_garbled():
    with pytest.raises(vdcsim.BenchError):
        vdcsim.choose_trim({})
    with pytest.raises(vdcsim.BenchError):
        vdcsim.choose_trim({1: float("nan"), 2: 1.8})


def test_box_drift_known_answer():
    # 1.0 V at 27 C, 1.0165 V at the top of a 165 C span: 100 ppm/C
    points = [(-40, 1.0), (27, 1.0), (125, 1.0165)]
    assert vdcsim.box_drift(points) == pytest.approx(100.0, rel=1e-9)
    assert vdcsim.box_drift(list(reversed(points))) == pytest.approx(100.0, rel=1e-9)


def test_box_drift_uses_spread_not_end_points():
    # a bowl: the ends are equal, the box is set by the low middle
    points = [(-40, 2.30), (27, 2.29), (50, 2.28), (125, 2.30)]
    expected = 0.02 / (2.29 * 165) * 1e6
    assert vdcsim.box_drift(points) == pytest.approx(expected, rel=1e-9)


def test_box_drift_rejects_bad_input():
    with pytest.raises(vdcsim.BenchError):
        vdcsim.box_drift([(27, 2.3)])
    with pytest.raises(vdcsim.BenchError):
        vdcsim.box_drift([(-40, 2.3), (125, 2.31)])
    with pytest.raises(vdcsim.BenchError):
        vdcsim.box_drift([(-40, 2.3), (27, float("nan")), (125, 2.31)])


def test_alter_code_sets_each_bit():
    lines = vdcsim.alter_code(9).splitlines()
    assert lines == ["alter @etrim0[gain] = 1", "alter @etrim1[gain] = 0",
                     "alter @etrim2[gain] = 0", "alter @etrim3[gain] = 1"]
    with pytest.raises(vdcsim.BenchError):
        vdcsim.alter_code(16)


def test_shift_word_sends_key_first_on_rising_edges():
    tck, tdi = vdcsim.shift_word((1, 0, 1, 1), 1e-6, vio=1.8)

    def level(points, time):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return points[-1][1]

    rising = [t1 for (t0, v0), (t1, v1) in zip(tck, tck[1:]) if v0 < 0.9 <= v1]
    assert len(rising) == 4
    assert [round(level(tdi, t) / 1.8) for t in rising] == [1, 0, 1, 1]


def test_pwl_rejects_falling_time():
    with pytest.raises(vdcsim.BenchError):
        vdcsim.pwl([(0, 0), (2e-6, 1), (1e-6, 0)])


def test_inline_follows_includes_and_fails_on_missing(tmp_path):
    (tmp_path / "a.sp").write_text(".subckt a x\n.ends\n")
    (tmp_path / "top.sp").write_text('* top\n.include "a.sp"\n.include b.sp\n')
    with pytest.raises(vdcsim.BenchError):
        vdcsim.inline(tmp_path / "top.sp")
    (tmp_path / "b.sp").write_text((CASES / "xhigh_two.sp").read_text())
    text = vdcsim.inline(tmp_path / "top.sp")
    assert ".subckt a x" in text and "sky130_fd_pr__res_xhigh_po_0p35 l=35" in text


def test_corner_requires_its_settings(tmp_path):
    with pytest.raises(vdcsim.BenchError):
        vdcsim.Corner({"SIGNOFF_CORNER": "tt"})


def test_netlist_at_restamps_through_includes(tmp_path):
    (tmp_path / "cold.sp").write_text(vdcsim.xhigh_repair.repair((CASES / "xhigh_two.sp").read_text(), -40)[0])
    (tmp_path / "cells.spice").write_text(f'.include "{tmp_path / "cold.sp"}"\n')
    (tmp_path / "header.spice").write_text("* header\n")
    corner = vdcsim.Corner({"SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": "3.0", "SIGNOFF_TEMP": "-40",
                            "SIGNOFF_XHIGH_RS": "2300", "SIGNOFF_VIO": "1.62", "SIGNOFF_DIR": str(tmp_path),
                            "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")})
    text = corner.netlist_at(25).read_text()
    assert "l=35 " in text + " " or "l=35\n" in text


def test_netlist_at_fails_without_resistors(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt none a\n.ends\n")
    (tmp_path / "header.spice").write_text("* header\n")
    corner = vdcsim.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "5", "SIGNOFF_TEMP": "27",
                            "SIGNOFF_XHIGH_RS": "2000", "SIGNOFF_VIO": "1.8", "SIGNOFF_DIR": str(tmp_path),
                            "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")})
    with pytest.raises(vdcsim.BenchError):
        corner.netlist_at(125)


def test_sheet_squares_known_sizes():
    assert sheet.squares("xr a b VSS sky130_fd_pr__res_xhigh_po_0p35 l=70") == pytest.approx(257.94, abs=0.01)
    assert sheet.squares("xr a b VSS sky130_fd_pr__res_xhigh_po_1p41 l=135.4592") == pytest.approx(100.0, abs=1e-6)
    with pytest.raises(vdcsim.BenchError):
        sheet.squares("xr a b VSS sky130_fd_pr__res_xhigh_po l={lr}")


def test_check_ratios_counts_and_limits():
    vdcsim.check_ratios({"vout_ratio": [0.6502, 0.6498]}, "vout", 0.65, 2)
    with pytest.raises(vdcsim.BenchError):
        vdcsim.check_ratios({"vout_ratio": [0.6502]}, "vout", 0.65, 2)
    with pytest.raises(vdcsim.BenchError):
        vdcsim.check_ratios({}, "vout", 0.65)
    # trim code 9 at slow in the CI run of commit a482120: VREFD 1.3855 V on VREF 2.2808 V
    with pytest.raises(vdcsim.BenchError):
        vdcsim.check_ratios({"trim_vout_9_ratio": [1.3855 / 2.2808]}, "trim_vout_9", 0.65)
    # a divider whose legs give 0.5 is judged against 0.5, not against the product's 0.65
    vdcsim.check_ratios({"loop_ratio": [0.5002]}, "loop", 0.5)
    with pytest.raises(vdcsim.BenchError):
        vdcsim.check_ratios({"loop_ratio": [0.5002]}, "loop", 0.65)


def test_divider_ratio_from_the_legs(tmp_path):
    assert vdcsim.divider_ratio(ROOT / "ip" / "vdc_refdiv.sp") == pytest.approx(0.65, abs=1e-4)
    # the lower leg given the upper leg's length, as the planted divider fault does
    text = (ROOT / "ip" / "vdc_refdiv.sp").read_text().replace("l=909.2896", "l=489.6448")
    (tmp_path / "short.sp").write_text(text)
    assert vdcsim.divider_ratio(tmp_path / "short.sp") == pytest.approx(0.5)
    # a netlist that includes the divider is read through its include
    (tmp_path / "cells.spice").write_text(f'.include "{tmp_path / "short.sp"}"\n')
    assert vdcsim.divider_ratio(tmp_path / "cells.spice") == pytest.approx(0.5)


@pytest.mark.parametrize("case", ["refdiv_no_lower_leg.sp", "refdiv_two_widths.sp"])
def test_divider_ratio_refuses_what_it_cannot_read(case):
    with pytest.raises(vdcsim.BenchError):
        vdcsim.divider_ratio(CASES / case)


@pytest.mark.parametrize("lower, ratio, tries", [("650", 0.65, 1), ("500", 500 / 850, vdcsim.OP_TRIES)])
def test_checked_op_solves_again_while_off_the_ratio(tmp_path, lower, ratio, tries):
    deck = "\n".join([
        "* divider for the checked operating point",
        "v1 a 0 1",
        "r1 a b 350",
        f"r2 b 0 {lower}",
        ".control",
        vdcsim.checked_op("vout", 0.65, vout="v(b)", vref="v(a)", vrefd="v(b)"),
        "echo \"tries = $op_tries\"",
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    figures = vdcsim.parse_figures(result.stdout)
    assert figures["vout_ratio"][-1] == pytest.approx(ratio, rel=1e-4)
    assert figures["tries"] == [tries]
    if tries == 1:
        vdcsim.check_ratios(figures, "vout", 0.65)
    else:
        with pytest.raises(vdcsim.BenchError):
            vdcsim.check_ratios(figures, "vout", 0.65)
