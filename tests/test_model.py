import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import vdcsim  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


# temperature and loop fits

def test_temperature_fit_recovers_a_known_bowl():
    truth = (2.23, -1.7e-4, 5.6e-6)
    points = [(temp, model.polynomial(truth, temp)) for temp in model.CORE_TEMPS_C]
    assert model.fit_temperature(points) == pytest.approx(truth, rel=1e-7)


def test_temperature_fit_of_a_line_keeps_its_sign():
    points = [(-40.0, 1.1e-3 + 67 * 2e-6), (27.0, 1.1e-3), (125.0, 1.1e-3 - 98 * 2e-6)]
    constant, slope = model.fit_temperature(points, order=1)
    assert constant == pytest.approx(1.1e-3, rel=1e-9)
    assert slope == pytest.approx(-2e-6, rel=1e-9)


def test_temperature_fit_needs_enough_temperatures():
    with pytest.raises(vdcsim.BenchError):
        model.fit_temperature([(27.0, 2.2), (125.0, 2.3)])
    with pytest.raises(vdcsim.BenchError):
        model.fit_temperature([(27.0, 2.2), (27.0, 2.2), (125.0, 2.3)])


def test_loop_fit_recovers_offset_line_and_load():
    offset = (9e-4, 1e-5, 1.1e-7)
    line, load = 1.1e-3, -0.13
    points = [(temp, vdd, current, model.polynomial(offset, temp) + line * (vdd - 4.0) + load * current)
              for temp in model.LOOP_TEMPS_C for vdd, current in model.LOOP_POINTS]
    params, offsets = model.fit_loop(points)
    assert params["line_gain"] == pytest.approx(line, rel=1e-6)
    assert params["load_gain"] == pytest.approx(load, rel=1e-6)
    assert [params["offset_27"], params["offset_tc1"], params["offset_tc2"]] == pytest.approx(offset, rel=1e-6)
    assert dict(offsets)[125.0] == pytest.approx(model.polynomial(offset, 125.0), rel=1e-9)


def test_loop_fit_rejects_a_garbled_point():
    points = [(27.0, 3.0, 0.0, 1e-3), (27.0, 4.0, 0.0, math.nan), (27.0, 5.5, 0.0, 2e-3)]
    with pytest.raises(vdcsim.BenchError):
        model.fit_loop(points)


# worst picks

def test_largest_error_in_both_orders_and_signs():
    transistors = {-40.0: 1.8300, 27.0: 1.8000, 125.0: 1.8350}
    model_values = {-40.0: 1.8310, 27.0: 1.8000, 125.0: 1.8320}
    assert model.largest_error_mv(model_values, transistors) == pytest.approx(3.0, abs=1e-9)
    reversed_transistors = dict(reversed(list(transistors.items())))
    assert model.largest_error_mv(model_values, reversed_transistors) == pytest.approx(3.0, abs=1e-9)
    # the model above the transistors by the larger amount
    model_values[-40.0] = 1.8345
    assert model.largest_error_mv(model_values, transistors) == pytest.approx(4.5, abs=1e-9)


def test_largest_error_fails_on_a_missing_or_garbled_point():
    with pytest.raises(vdcsim.BenchError):
        model.largest_error_mv({27.0: 1.8}, {27.0: 1.8, 125.0: 1.83})
    with pytest.raises(vdcsim.BenchError):
        model.largest_error_mv({27.0: math.nan}, {27.0: 1.8})
    with pytest.raises(vdcsim.BenchError):
        model.largest_error_mv({27.0: 1.8}, {})


def test_grid_extremes_in_both_orders():
    values = [1.81, 1.64, 1.95, 1.80]
    assert model.grid_extremes(values) == (1.64, 1.95)
    assert model.grid_extremes(list(reversed(values))) == (1.64, 1.95)
    with pytest.raises(vdcsim.BenchError):
        model.grid_extremes([])
    with pytest.raises(vdcsim.BenchError):
        model.grid_extremes([1.8, math.inf])


# files and output

def test_parameter_file_needs_every_finite_value(tmp_path):
    params = {name: 0.5 for name in model.PARAM_NAMES}
    model.write_params(tmp_path / "good.params", params)
    assert len((tmp_path / "good.params").read_text().splitlines()) == len(model.PARAM_NAMES) + 1
    del params["ron"]
    with pytest.raises(vdcsim.BenchError):
        model.write_params(tmp_path / "short.params", params)
    params["ron"] = math.nan
    with pytest.raises(vdcsim.BenchError):
        model.write_params(tmp_path / "nan.params", params)


def test_model_output_must_be_complete_and_readable():
    good = "result 0 1.8 2.2 1.5 0.0\nresult 1 1.81 2.2 1.51 0.0\n$finish called\n"
    assert [point["vout"] for point in model.parse_results(good, 2)] == [1.8, 1.81]
    for text in (good.replace("result 1 ", "result 2 "),
                 good.replace("1.81", "1.8l"),
                 good.replace("1.81 2.2", "1.81"),
                 good.replace("1.81", "nan")):
        with pytest.raises(vdcsim.BenchError):
            model.parse_results(text, 2)
    with pytest.raises(vdcsim.BenchError):
        model.parse_results(good, 3)


def test_loop_run_fails_on_a_missing_value_or_a_false_state(tmp_path, monkeypatch):
    class Corner:
        # the divider's legs give the ratio that the operating points are held to
        netlist = ROOT / "ip" / "vdc_refdiv.sp"

        def netlist_at(self, temp_c):
            return tmp_path / "cells.spice"

    count = len(model.LOOP_POINTS)
    core_vref = {temp: 2.23 for temp in model.LOOP_TEMPS_C}
    monkeypatch.setattr(vdcsim, "deck", lambda *args: "")

    def figures(vref_values, ratios=None):
        return lambda corner, name, text, expect: {
            "loop_vref": vref_values, "loop_vrefd": [1.45] * count,
            "loop_vfb": [1.451] * count, "loop_vout": [1.8] * count,
            "loop_ratio": [0.6502] * count if ratios is None else ratios}

    monkeypatch.setattr(vdcsim, "run", figures([2.23] * count))
    assert len(model.loop_run(Corner(), core_vref)) == count * len(model.LOOP_TEMPS_C)
    monkeypatch.setattr(vdcsim, "run", figures([2.23] * (count - 1)))
    with pytest.raises(vdcsim.BenchError):
        model.loop_run(Corner(), core_vref)
    monkeypatch.setattr(vdcsim, "run", figures([2.23] * (count - 1) + [2.9]))
    with pytest.raises(vdcsim.BenchError):
        model.loop_run(Corner(), core_vref)
    # VREF agrees, but the divider stayed off its ratio at one point
    monkeypatch.setattr(vdcsim, "run", figures([2.23] * count, [0.6502] * (count - 1) + [0.6075]))
    with pytest.raises(vdcsim.BenchError):
        model.loop_run(Corner(), core_vref)


# the model in Icarus: one compile, one run with known parameters and one with a garbled file

@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed, so the model cannot be checked")
    return model.compile_model(tmp_path_factory.mktemp("icarus"))


def known_points():
    points = []
    for line in (CASES / "known.points").read_text().splitlines():
        fields = line.split()
        points.append(tuple(float(field) for field in fields[:3]) + tuple(int(field) for field in fields[3:]))
    return points


def test_model_gives_known_values(binary):
    results = model.run_model(binary, CASES / "known.params", known_points(), "known")
    vout = [point["vout"] for point in results]
    # VFB = 0.6 VREF + 2 mV + 10 mV/V from 4.0 V - 1 V/A of load, over the code-3 ratio 0.8
    assert vout[0] == pytest.approx((1.2 + 0.002 + 0.01 - 0.001) / 0.8, abs=1e-9)
    # at -73 C, VREF = 2.0 + 0.01 + 0.01
    assert results[1]["vref"] == pytest.approx(2.02, abs=1e-9)
    assert vout[1] == pytest.approx((1.212 + 0.002 + 0.01) / 0.8, abs=1e-9)
    # the 1 mA sink as load, and ATEST on VREF
    assert vout[2] == pytest.approx((1.2 + 0.002 - 0.001) / 0.8, abs=1e-9)
    assert results[2]["atest"] == pytest.approx(2.001, abs=1e-9)
    # ATEST on VFB
    assert results[3]["atest"] == pytest.approx(1.202 - 0.002, abs=1e-9)
    # dropout at 1.2 V and 5 mA through 10 ohm
    assert vout[4] == pytest.approx(1.15, abs=1e-9)
    assert results[4]["vfb"] == pytest.approx(0.92, abs=1e-9)
    # EN low
    assert list(results[5].values()) == [0.0, 0.0, 0.0, 0.0]


@pytest.mark.parametrize("name", ["garbled_value.params", "missing_name.params", "absent.params"])
def test_model_stops_on_a_bad_parameter_file(binary, name):
    with pytest.raises(vdcsim.BenchError):
        model.run_model(binary, CASES / name, known_points()[:1], "bad")
