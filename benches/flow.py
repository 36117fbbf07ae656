#!/usr/bin/env python3
"""vdc_ctrl through the stock OpenROAD flow: setup slack at slow, hold slack at fast, route violations."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "flow" / "run.sh"
DESIGN = Path("sky130hd") / "vdc_ctrl" / "base"
CHECKS = ("setup", "hold")
SUPPLIES = {"VDDL", "VSS"}
FLOP = re.compile(r"sky130_fd_sc_hd__(df\w*?)_\d+$")
# corners.tcl rounds to 0.1 ps, the flow's metrics to 1 fs
AGREEMENT_NS = 0.001


class FlowError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not a finite number")
    return value


def read_corners(path):
    """Worst slack of each corner and check, from the flow's 6_corners.rpt."""
    try:
        text = path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None
    slacks = {}
    for index, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{index}"
        if len(fields) < 3 or fields[1] not in CHECKS:
            raise FlowError(f"{where}: cannot read {line.strip()!r}")
        key = (fields[0], fields[1])
        if key in slacks:
            raise FlowError(f"{where}: {fields[1]} of corner {fields[0]} given twice")
        slacks[key] = number(fields[2], where)
    return slacks


def read_metric(path, key, integer=False):
    # A key can appear more than once (check_antennas runs again after each antenna
    # repair). The last one is the final check, and json.loads keeps the last.
    try:
        metrics = json.loads(path.read_text())
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    # JSON true and false would pass as 1 and 0
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    if integer:
        if not isinstance(value, int) or value < 0:
            raise FlowError(f"{path}: {key} is {value!r}, not a count")
        return value
    # Python's JSON reader takes NaN and Infinity
    if not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a finite number")
    return float(value)


def figures(work):
    """The three figures and each corner's slacks, from a finished flow's reports in work."""
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    slacks = read_corners(reports / "6_corners.rpt")
    for corner, check in (("slow", "setup"), ("fast", "hold")):
        if (corner, check) not in slacks:
            raise FlowError(f"{reports / '6_corners.rpt'} has no {check} slack of corner {corner}")

    # The per-corner report is written in the finish session, so it must agree with
    # the flow's own worst over both corners, or one of them was read wrongly.
    for check in CHECKS:
        key = f"finish__timing__{check}__ws"
        overall = read_metric(logs / "6_report.json", key)
        worst = min(value for (_, kind), value in slacks.items() if kind == check)
        if abs(worst - overall) > AGREEMENT_NS:
            raise FlowError(f"worst {check} slack over the corners is {worst} ns, but {key} is {overall} ns")

    route = logs / "5_2_route.json"
    drc_errors = read_metric(route, "detailedroute__route__drc_errors", integer=True)
    antenna_nets = read_metric(route, "detailedroute__antenna__violating__nets", integer=True)
    return {
        "setup_slack_ns": slacks[("slow", "setup")],
        "hold_slack_ns": slacks[("fast", "hold")],
        "route_violations": drc_errors + antenna_nets,
        "corners": slacks,
        "drc_errors": drc_errors,
        "antenna_nets": antenna_nets,
    }


def netlist_cells(path):
    """Ports and flip-flop kinds of the vdc_ctrl subcircuit in a SPICE netlist."""
    try:
        text = path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    ports = None
    flops = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if ports is None:
            if fields[0].lower() == ".subckt" and fields[1:2] == ["vdc_ctrl"]:
                ports = {port.upper() for port in fields[2:]}
            continue
        if fields[0].lower().startswith(".ends"):
            return ports, sorted(flops)
        names = [field for field in fields[1:] if "=" not in field]
        if fields[0][0] in "xX" and names:
            match = FLOP.match(names[-1])
            if match:
                flops.append(match.group(1))
    raise FlowError(f"{path} holds no complete subcircuit vdc_ctrl")


def routed_cells(path):
    """Ports and flip-flop kinds of the flow's final Verilog netlist."""
    try:
        text = path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None
    ports = set()
    for names in re.findall(r"^\s*(?:input|output|inout)\s+(?:\[[^]]*\]\s*)?([^;]+);", text, re.MULTILINE):
        ports.update(name.strip().upper() for name in names.split(","))
    flops = [match.group(1) for match in re.finditer(r"^\s*sky130_fd_sc_hd__(df\w*?)_\d+\s", text, re.MULTILINE)]
    if not ports:
        raise FlowError(f"{path} declares no ports")
    return ports, sorted(flops)


def same_circuit(netlist, routed):
    """Fail unless the routed block has the ports and registers of the netlist that the other benches simulate."""
    ports, flops = netlist_cells(netlist)
    routed_ports, routed_flops = routed_cells(routed)
    if ports - SUPPLIES != routed_ports:
        raise FlowError(f"ports differ: {netlist} has {sorted(ports - SUPPLIES)}, {routed} has {sorted(routed_ports)}")
    if flops != routed_flops:
        raise FlowError(f"flip-flops differ: {netlist} has {flops}, {routed} has {routed_flops}")
    return len(flops)


def run_flow(work, script=RUN):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work.parent / "flow.log"
    start = time.monotonic()
    with open(log, "w") as stream:
        result = subprocess.run(["bash", str(script), str(work)], cwd=ROOT,
                                stdout=stream, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError("the flow exited with status {} after {:.0f} s, last lines of {}:\n{}".format(
            result.returncode, seconds, log, "\n".join(tail)))
    return seconds


def main(script=RUN):
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not folder or not netlist:
            raise FlowError("SIGNOFF_DIR and SIGNOFF_NETLIST must be set (run through signoff)")
        work = Path(folder).resolve() / "flow"
        seconds = run_flow(work, script)
        result = figures(work)
        flop_count = same_circuit(Path(netlist), work / "results" / DESIGN / "6_final.v")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"# flow run time {seconds:.0f} s")
    print(f"# routed block has the ports and the {flop_count} flip-flops of {netlist}")
    corners = dict.fromkeys(corner for corner, _ in result["corners"])
    for corner in corners:
        parts = [f"{check} {result['corners'][(corner, check)]:.4f} ns"
                 for check in CHECKS if (corner, check) in result["corners"]]
        print(f"# corner {corner}: " + ", ".join(parts))
    print(f"# detailed-route DRC errors {result['drc_errors']}, antenna violating nets {result['antenna_nets']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
