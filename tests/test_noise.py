import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "sweeps"))
import noise  # noqa: E402
import vdcsim  # noqa: E402

CASES = ROOT / "tests" / "cases" / "noise"


def test_integral_of_a_flat_and_a_rising_density():
    freqs = [10.0, 100.0, 1000.0]
    assert noise.integrate(freqs, [4e-12] * 3) == pytest.approx(4e-12 * 990)
    # a density rising as f integrates exactly by trapezoids: (1000^2 - 10^2) / 2 * 1e-15
    assert noise.integrate(freqs, [f * 1e-15 for f in freqs]) == pytest.approx(0.5 * (1000 ** 2 - 10 ** 2) * 1e-15)


def test_integral_refuses_falling_or_short_tables():
    with pytest.raises(vdcsim.BenchError):
        noise.integrate([100.0, 10.0], [1.0, 1.0])
    with pytest.raises(vdcsim.BenchError):
        noise.integrate([10.0], [1.0])
    with pytest.raises(vdcsim.BenchError):
        noise.integrate([10.0, 100.0], [1.0])


def test_bodies_by_bench_node_and_resistance():
    bodies = noise.xhigh_bodies((CASES / "cells.sp").read_text(), (CASES / "top.sp").read_text(), 2000.0)
    named = {name: (a, b, ohms) for name, a, b, ohms in bodies}
    # the dummy with both ends on VSS carries no signal
    assert set(named) == {"xdut.xcore.x2", "xdut.xrefdiv.xrupper", "xdut.xrefdiv.xrlower"}
    assert named["xdut.xcore.x2"] == ("xdut.xcore.ksource", "0", pytest.approx(2000 * 34.5 / 0.69))
    assert named["xdut.xrefdiv.xrupper"][:2] == ("xdut.vref", "xdut.vrefd")
    assert named["xdut.xrefdiv.xrupper"][2] == pytest.approx(400e3)
    assert named["xdut.xrefdiv.xrlower"][:2] == ("xdut.vrefd", "0")


def test_no_body_or_no_top_cell_fails():
    top = (CASES / "top.sp").read_text()
    with pytest.raises(vdcsim.BenchError):
        noise.xhigh_bodies("* nothing\n", top, 2000.0)
    with pytest.raises(vdcsim.BenchError):
        noise.xhigh_bodies((CASES / "cells.sp").read_text(), "* no top cell\n", 2000.0)


def test_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises((vdcsim.BenchError, ValueError)):
        noise.read_table(CASES / "garbled.txt", 2)
    with pytest.raises(OSError):
        noise.read_table(tmp_path / "absent.txt", 2)
    (tmp_path / "empty.txt").write_text(" frequency onoise_spectrum\n")
    with pytest.raises(vdcsim.BenchError):
        noise.read_table(tmp_path / "empty.txt", 2)
