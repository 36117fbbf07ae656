import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import op_vs_tran  # noqa: E402
import vdcsim  # noqa: E402

POINTS = [
    (-40.0, 3.0, 0.0, 1.80),
    (27.0, 4.0, 0.005, 1.95),
    (125.0, 5.5, 0.0, 1.66),
]


def test_worst_point_takes_the_least_margin_in_both_orders():
    # 1.95 V is 30 mV from the top, 1.66 V is 40 mV from the bottom
    assert op_vs_tran.worst_point(POINTS)[3] == 1.95
    assert op_vs_tran.worst_point(list(reversed(POINTS)))[3] == 1.95
    low_side = [(27.0, 4.0, 0.0, 1.63), (27.0, 4.0, 0.005, 1.96)]
    assert op_vs_tran.worst_point(low_side)[3] == 1.63
    assert op_vs_tran.worst_point(list(reversed(low_side)))[3] == 1.63


def test_worst_point_outside_the_window_wins():
    assert op_vs_tran.worst_point(POINTS + [(27.0, 3.0, 0.005, 1.60)])[3] == 1.60


def test_worst_point_rejects_missing_or_garbled():
    with pytest.raises(vdcsim.BenchError):
        op_vs_tran.worst_point([])
    with pytest.raises(vdcsim.BenchError):
        op_vs_tran.worst_point([(27.0, 4.0, 1.8)])
    with pytest.raises(vdcsim.BenchError):
        op_vs_tran.worst_point([(27.0, 4.0, 0.0, float("nan"))])


def test_difference_in_millivolts_either_sign():
    assert op_vs_tran.difference_mv(1.8000, 1.8015, 1.8015) == pytest.approx(1.5)
    assert op_vs_tran.difference_mv(1.8015, 1.8000, 1.8000) == pytest.approx(1.5)


def test_difference_fails_on_an_unsettled_transient():
    with pytest.raises(vdcsim.BenchError):
        op_vs_tran.difference_mv(1.8, 1.8, 1.801)


def test_difference_fails_on_a_missing_figure():
    with pytest.raises(vdcsim.BenchError):
        op_vs_tran.difference_mv(1.8, float("nan"), 1.8)
