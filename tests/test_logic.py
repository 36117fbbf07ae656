import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402


def bench(name):
    return logic.read_count((CASES / name).read_text(), "failures", "checks")


def reset(name):
    return logic.read_count((CASES / name).read_text(), "unknown_outputs", "outputs sampled")


# summary lines
def test_three_failures_read_as_three():
    assert bench("bench_three_failures.log") == 3


def test_clean_log_reads_zero():
    assert bench("bench_clean.log") == 0


@pytest.mark.parametrize("name", ["bench_more_fail_lines.log", "bench_fewer_fail_lines.log"])
def test_summary_against_fail_lines(name):
    with pytest.raises(logic.LogicError, match="FAIL lines"):
        bench(name)


@pytest.mark.parametrize("name", [
    "bench_no_summary.log",
    "bench_garbled_summary.log",
    "bench_empty_summary.log",
    "bench_duplicated_summary.log",
    "bench_fail_after_summary.log",
    "bench_nothing_checked.log",
])
def test_bad_bench_log_fails(name):
    with pytest.raises(logic.LogicError):
        bench(name)


def test_reset_logs():
    assert reset("reset_two_unknown.log") == 2
    assert reset("reset_clean.log") == 0
    with pytest.raises(logic.LogicError):
        reset("reset_no_summary.log")


def test_reset_summary_is_not_the_bench_summary():
    with pytest.raises(logic.LogicError):
        logic.read_count((CASES / "reset_two_unknown.log").read_text(), "failures", "checks")


def test_unknown_outputs_of_both_runs_in_either_order():
    two, clean = reset("reset_two_unknown.log"), reset("reset_clean.log")
    assert logic.total_unknown(two, clean) == 2
    assert logic.total_unknown(clean, two) == 2
    assert logic.total_unknown(1, 3) == 4
    assert logic.total_unknown(3, 1) == 4


# gate-level netlist from SPICE
def test_gate_verilog_known_answer():
    text = logic.gate_verilog((CASES / "gates_known.sp").read_text())
    assert "module vdc_ctrl (tck, tdi, test_en, en, sel, buf_en, sink_en);" in text
    assert "sky130_fd_sc_hd__clkinv_1 x_06_ (.A(n_count_0_), .Y(n__04_));" in text
    assert ("sky130_fd_sc_hd__dfrtp_1 x_19_ (.CLK(tck), .D(n__04_), .RESET_B(test_en), .Q(n_count_0_));"
            in text)
    assert "sky130_fd_sc_hd__dfrtp_1 x_13_ (.CLK(tck), .D(1'b1), .RESET_B(en), .Q(sel));" in text
    assert "    wire n__04_;" in text
    assert "wire tck" not in text and "VPWR" not in text


@pytest.mark.parametrize("name", [
    "gates_unknown_cell.sp",
    "gates_device.sp",
    "gates_supply_on_signal.sp",
    "gates_missing_node.sp",
    "gates_wrong_ports.sp",
    "gates_no_ends.sp",
    "gates_no_top.sp",
])
def test_bad_gate_netlist_fails(name):
    with pytest.raises(logic.LogicError):
        logic.gate_verilog((CASES / name).read_text())


# compile and run
def test_testbench_that_passes(tmp_path):
    text = logic.run_testbench("tb_passes", [CASES / "tb_passes.sv"], tmp_path)
    assert logic.read_count(text, "failures", "checks") == 0


@pytest.mark.parametrize("name", ["tb_syntax_error", "tb_fatal"])
def test_compile_error_or_crash_fails(tmp_path, name):
    with pytest.raises(logic.LogicError):
        logic.run_testbench(name, [CASES / f"{name}.sv"], tmp_path)


def test_testbench_that_never_finishes(tmp_path):
    with pytest.raises(logic.LogicError, match="did not finish"):
        logic.run_testbench("tb_hangs", [CASES / "tb_hangs.sv"], tmp_path, seconds=1)


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="no file"):
        logic.run_testbench("tb_passes", [CASES / "tb_passes.sv", tmp_path / "absent.sv"], tmp_path)


def test_without_signoff_dir_prints_no_figure(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err
