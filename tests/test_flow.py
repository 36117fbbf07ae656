import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def work_folder(tmp_path, corners="known", report="known", route="known"):
    """A flow work folder holding the named excerpts where the flow writes its reports."""
    reports = tmp_path / "reports" / flow.DESIGN
    logs = tmp_path / "logs" / flow.DESIGN
    results = tmp_path / "results" / flow.DESIGN
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    shutil.copy(CASES / f"{corners}_corners.rpt", reports / "6_corners.rpt")
    shutil.copy(CASES / f"{report}_report.json", logs / "6_report.json")
    shutil.copy(CASES / f"{route}_route.json", logs / "5_2_route.json")
    shutil.copy(CASES / "routed_final.v", results / "6_final.v")
    return tmp_path


def fake_flow(tmp_path, body):
    script = tmp_path / "run.sh"
    script.write_text(f"set -e\nwork=$1\n{body}\n")
    return script


# known answer

def test_known_figures(tmp_path):
    result = flow.figures(work_folder(tmp_path))
    assert result["setup_slack_ns"] == pytest.approx(1.2345, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(-0.0321, abs=1e-9)
    assert result["route_violations"] == 5
    assert result["corners"][("slow", "hold")] == pytest.approx(0.7456, abs=1e-9)


def test_last_of_repeated_route_keys_counts(tmp_path):
    assert flow.figures(work_folder(tmp_path, route="repaired"))["route_violations"] == 1


# corner choice

def test_slow_corner_worse_on_both_checks(tmp_path):
    result = flow.figures(work_folder(tmp_path, corners="slow_worse", report="slow_worse"))
    assert result["setup_slack_ns"] == pytest.approx(46.863, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(0.3, abs=1e-9)


def test_fast_corner_worse_on_both_checks(tmp_path):
    result = flow.figures(work_folder(tmp_path, corners="fast_worse", report="fast_worse"))
    assert result["setup_slack_ns"] == pytest.approx(3.0, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(0.2, abs=1e-9)


# reports that must fail

@pytest.mark.parametrize("name", ["6_corners.rpt", "6_report.json", "5_2_route.json"])
def test_missing_report_fails(tmp_path, name):
    work = work_folder(tmp_path)
    next(work.rglob(name)).unlink()
    with pytest.raises(flow.FlowError, match=name):
        flow.figures(work)


def test_missing_antenna_key_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="antenna__violating__nets"):
        flow.figures(work_folder(tmp_path, route="no_antenna"))


def test_missing_corner_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="hold slack of corner fast"):
        flow.figures(work_folder(tmp_path, corners="no_fast_hold"))


def test_garbled_slack_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="-0.03x1"):
        flow.figures(work_folder(tmp_path, corners="garbled"))


def test_garbled_count_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="ERR"):
        flow.figures(work_folder(tmp_path, route="garbled"))


def test_corners_disagreeing_with_flow_metrics_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="finish__timing__setup__ws"):
        flow.figures(work_folder(tmp_path, report="slow_worse"))


# routed block against the simulated netlist

def test_routed_block_matches_netlist():
    assert flow.same_circuit(CASES / "ctrl.spice", CASES / "routed_final.v") == 8


def test_missing_flop_fails():
    with pytest.raises(flow.FlowError, match="flip-flops differ"):
        flow.same_circuit(CASES / "ctrl_seven_flops.spice", CASES / "routed_final.v")


def test_netlist_without_the_subcircuit_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no complete subcircuit"):
        flow.same_circuit(CASES / "ctrl_unended.spice", CASES / "routed_final.v")
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.same_circuit(tmp_path / "absent.spice", CASES / "routed_final.v")


# the bench itself, with a stand-in for the flow

def test_bench_prints_three_figures(tmp_path, monkeypatch, capsys):
    source = work_folder(tmp_path / "source")
    script = fake_flow(tmp_path, f"cp -r {source}/reports {source}/logs {source}/results \"$work\"")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "ctrl.spice"))
    assert flow.main(script) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("#")]
    assert lines == ["setup_slack_ns = 1.2345", "hold_slack_ns = -0.0321", "route_violations = 5"]


def test_failed_flow_fails_the_bench(tmp_path, monkeypatch, capsys):
    source = work_folder(tmp_path / "source")
    script = fake_flow(tmp_path, f"cp -r {source}/reports {source}/logs {source}/results \"$work\"\nexit 2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "ctrl.spice"))
    assert flow.main(script) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "status 2" in captured.err


def test_bench_without_signoff_dir_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "ctrl.spice"))
    assert flow.main(fake_flow(tmp_path, "true")) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
