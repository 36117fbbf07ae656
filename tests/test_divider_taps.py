import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import divider_taps  # noqa: E402


def test_committed_netlist_matches():
    assert divider_taps.main(["--check", str(ROOT / "ip" / "vdc_out.sp")]) == 0


def test_divider_is_a_chain_from_vss_to_vout():
    lines = divider_taps.divider()[1:]
    assert len(lines) == 72
    assert lines[0].split()[1:3] == ["div1", "VSS"]
    assert lines[-1].split()[1:3] == ["VOUT", "div71"]


def test_tap_tree_reaches_every_tap_once():
    lines = divider_taps.tap_tree()[1:]
    assert len(lines) == 2 * (8 + 4 + 2 + 1) * 2
    first_level = [line.split()[1] for line in lines if line.startswith("Xn0_")]
    assert sorted(int(node[3:]) for node in first_level) == list(range(53, 69))
    assert sum(line.split()[3] == "VFB" for line in lines) == 4


def test_code_zero_passes_the_top_tap():
    # with every bit low, side a passes at each level: the NMOS gate is the complement
    line = next(line for line in divider_taps.tap_tree() if line.startswith("Xn0_0a"))
    assert line.split()[1:4] == ["div68", "T0B", "sel0_0"]


def test_edited_netlist_fails(tmp_path):
    text = (ROOT / "ip" / "vdc_out.sp").read_text()
    edited = tmp_path / "vdc_out.sp"
    edited.write_text(text.replace("Xp2_1b sel1_3 T2B", "Xp2_1b sel1_3 T2"))
    assert divider_taps.main(["--check", str(edited)]) == 1
    edited.write_text(text.replace("Xdiv40 div41 div40 VSS sky130_fd_pr__res_high_po_0p69 l=4.2",
                                   "Xdiv40 div41 div40 VSS sky130_fd_pr__res_high_po_0p69 l=4.3"))
    assert divider_taps.main(["--check", str(edited)]) == 1


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        divider_taps.main(["--check", str(tmp_path / "absent.sp")])
