import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import drift  # noqa: E402
import vdcsim  # noqa: E402

CASES = ROOT / "tests" / "cases"


def corner_for(tmp_path, netlist, temp="-40", rs="2300"):
    (tmp_path / "header.spice").write_text("* header\n")
    return vdcsim.Corner({"SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": "3.0", "SIGNOFF_TEMP": temp,
                          "SIGNOFF_XHIGH_RS": rs, "SIGNOFF_VIO": "1.62", "SIGNOFF_DIR": str(tmp_path),
                          "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist)})


def lengths(text):
    """res_xhigh_po lengths in order of appearance."""
    return [float(token[2:]) for line in text.splitlines() if "res_xhigh_po" in line
            for token in line.split() if token.startswith("l=")]


def test_drawn_lengths_restamped_from_25c(tmp_path):
    corner = corner_for(tmp_path, CASES / "xhigh_two.sp")
    # factor at 125 C: 1 - 1.47e-3 * 100 + 2.7e-6 * 100^2 = 0.880
    expected = [(35 - 0.0592) * 0.880 + 0.0592, (7.0592 - 0.0592) * 0.880 + 0.0592]
    assert lengths(corner.netlist_at(125, 25).read_text()) == pytest.approx(expected, rel=1e-6)
    # taken as stamped for the corner's -40 C (factor 1.10696), the same file ends up shorter still
    from_corner = lengths(corner.netlist_at(125).read_text())
    assert from_corner[0] == pytest.approx((35 - 0.0592) * 0.880 / 1.10696 + 0.0592, rel=1e-4)


def test_extra_schematic_is_taken_at_drawn_lengths(tmp_path):
    cold = tmp_path / "cold.sp"
    cold.write_text(vdcsim.xhigh_repair.repair((CASES / "drift" / "core_only.spice").read_text(), -40)[0])
    corner = corner_for(tmp_path, cold)
    text = corner.netlist_at(25, None, [CASES / "drift" / "refdiv.sp"]).read_text()
    assert lengths(text) == pytest.approx([25.5, 489.6448, 909.2896], rel=1e-6)


def test_extra_netlist_missing_or_without_resistor_fails(tmp_path):
    corner = corner_for(tmp_path, CASES / "drift" / "core_only.spice")
    with pytest.raises(vdcsim.BenchError):
        corner.netlist_at(25, 25, [tmp_path / "absent.sp"])
    empty = tmp_path / "empty.sp"
    empty.write_text(".subckt vdc_refdiv VREF VREFD VSS\n.ends\n")
    with pytest.raises(vdcsim.BenchError):
        corner.netlist_at(25, 25, [empty])


def test_divider_taken_from_the_cells_when_they_hold_it(tmp_path):
    corner = corner_for(tmp_path, CASES / "drift" / "both.spice")
    assert drift.divider_sources(corner, None) == []
    with pytest.raises(vdcsim.BenchError):
        drift.divider_sources(corner, str(CASES / "drift" / "refdiv.sp"))


def test_divider_file_needed_when_the_cells_lack_it(tmp_path):
    corner = corner_for(tmp_path, CASES / "drift" / "core_only.spice")
    divider = CASES / "drift" / "refdiv.sp"
    assert drift.divider_sources(corner, str(divider)) == [divider]
    with pytest.raises(vdcsim.BenchError):
        drift.divider_sources(corner, None)
    with pytest.raises(vdcsim.BenchError):
        drift.divider_sources(corner, str(CASES / "drift" / "core_only.spice"))


def test_cells_without_the_core_fail(tmp_path):
    corner = corner_for(tmp_path, CASES / "drift" / "refdiv.sp")
    with pytest.raises(vdcsim.BenchError):
        drift.divider_sources(corner, None)
