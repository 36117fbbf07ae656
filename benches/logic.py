#!/usr/bin/env python3
"""Controller testbenches in Icarus: the bench around the model, and the reset test on the RTL and on the
gate-level netlist that signoff gives as the cell's."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "vdc_ctrl.sv"
MODEL = ROOT / "model" / "vdc_model.sv"
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
TOP = "vdc_ctrl"
INPUTS = ["tck", "tdi", "test_en", "en"]
OUTPUTS = ["sel", "buf_en", "sink_en"]
SUPPLY_PINS = {"VPWR": "vddl", "VPB": "vddl", "VGND": "vss", "VNB": "vss"}
TIES = {"vddl": "1'b1", "vss": "1'b0"}
# Each run takes well under a second of CPU; this only stops a simulation that hangs.
RUN_SECONDS = 120


class LogicError(Exception):
    pass


def read_count(text, name, tally):
    """The count that a testbench prints as 'name = N', checked against its own FAIL lines.

    tally is the word of the testbench's '# M <tally>' line, which says how many items it checked.
    """
    lines = text.splitlines()
    summaries = [i for i, line in enumerate(lines) if re.match(rf"\s*{name}\b", line)]
    if not summaries:
        raise LogicError(f"no '{name} = N' line in the log")
    if len(summaries) > 1:
        raise LogicError(f"{len(summaries)} '{name}' lines in the log")
    where = summaries[0]
    match = re.fullmatch(rf"{name} = (\d+)", lines[where].strip())
    if not match:
        raise LogicError(f"garbled summary line {lines[where]!r}")
    count = int(match.group(1))

    failed = [i for i, line in enumerate(lines) if line.startswith("FAIL")]
    if any(i > where for i in failed):
        raise LogicError("a FAIL line follows the summary")
    if len(failed) != count:
        raise LogicError(f"the summary says {name} = {count}, but the log has {len(failed)} FAIL lines")

    tallies = [re.fullmatch(rf"# (\d+) {tally}", line.strip()) for line in lines]
    tallies = [int(found.group(1)) for found in tallies if found]
    if len(tallies) != 1:
        raise LogicError(f"expected one '# M {tally}' line, found {len(tallies)}")
    if tallies[0] == 0 or tallies[0] < count:
        raise LogicError(f"{count} failed out of {tallies[0]} {tally}")
    return count


def subcircuits(text):
    """Every .subckt of a SPICE netlist: name -> (pins, instance lines), continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LogicError("netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    found = {}
    current = None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None or len(fields) < 2:
                raise LogicError(f"unexpected subcircuit line {line!r}")
            current = fields[1]
            found[current] = (fields[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise LogicError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise LogicError(f"subcircuit {current} has no .ends")
    return found


def verilog_net(net):
    net = net.lower()
    return net if re.fullmatch(r"[a-z_][a-z0-9_]*", net) else f"\\{net} "


def gate_verilog(text, top=TOP):
    """The subcircuit top of a SPICE netlist of sky130_fd_sc_hd cells, as Verilog on the kit's cell models.

    The supply pins are left out, since the functional models have none, and must sit on VDDL or VSS.
    """
    found = subcircuits(text)
    if top not in found:
        raise LogicError(f"no subcircuit {top} in the netlist")
    ports, body = found[top]
    if sorted(port.lower() for port in ports) != sorted(INPUTS + OUTPUTS + list(TIES)):
        raise LogicError(f"unexpected ports of {top}: {' '.join(ports)}")
    if not body:
        raise LogicError(f"subcircuit {top} is empty")

    nets = set()
    instances = []
    for line in body:
        fields = line.split()
        if fields[0][0].lower() != "x" or any("=" in field for field in fields):
            raise LogicError(f"{top} holds more than plain cell instances: {line!r}")
        name, nodes, cell = fields[0], fields[1:-1], fields[-1]
        if not cell.startswith("sky130_fd_sc_hd__"):
            raise LogicError(f"{name} is not a sky130_fd_sc_hd cell: {cell}")
        if cell not in found:
            raise LogicError(f"{name}: no subcircuit for {cell} in the netlist")
        pins = found[cell][0]
        if len(pins) != len(nodes):
            raise LogicError(f"{name}: {len(nodes)} nodes for the {len(pins)} pins of {cell}")
        connections = []
        for pin, node in zip(pins, nodes):
            net = node.lower()
            if pin in SUPPLY_PINS:
                if net != SUPPLY_PINS[pin]:
                    raise LogicError(f"{name}: supply pin {pin} on {node}")
                continue
            if net in TIES:
                connections.append(f".{pin}({TIES[net]})")
            else:
                connections.append(f".{pin}({verilog_net(net)})")
                nets.add(net)
        instances.append(f"    {cell} {verilog_net(name)} ({', '.join(connections)});")

    wires = sorted(nets - set(INPUTS + OUTPUTS))
    lines = [f"// {top} from the SPICE netlist that signoff gave, supply pins left out",
             f"module {top} ({', '.join(INPUTS + OUTPUTS)});",
             f"    input {', '.join(INPUTS)};",
             f"    output {', '.join(OUTPUTS)};",
             *[f"    wire {verilog_net(net)};" for net in wires],
             *instances,
             "endmodule", ""]
    return "\n".join(lines)


def total_unknown(rtl, gates):
    """Unknown outputs of the RTL and of the gate-level netlist, both counted."""
    return rtl + gates


def run_testbench(name, sources, folder, defines=(), seconds=RUN_SECONDS):
    """Compiles and runs one testbench in folder, and returns what it printed."""
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compile_command = ["iverilog", "-g2012", *[f"-D{define}" for define in defines], "-o", str(image),
                       *[str(source) for source in sources]]
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"{name}: no file at {source}")
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    log.write_text(" ".join(compile_command) + "\n" + compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"{name}: iverilog failed, see {log}\n{compiled.stderr[-2000:]}")

    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder,
                             timeout=seconds)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{name}: vvp did not finish within {seconds} s")
    with log.open("a") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"{name}: vvp exited with {run.returncode}, see {log}\n{(run.stdout + run.stderr)[-2000:]}")
    return run.stdout


def main():
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise LogicError("SIGNOFF_DIR is not set (run through signoff)")
        for name in ("SIGNOFF_NETLIST", "PDK_ROOT"):
            if not os.environ.get(name):
                raise LogicError(f"{name} is not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        cells = Path(os.environ["PDK_ROOT"]) / CELL_MODELS
        if not netlist.is_file():
            raise LogicError(f"no netlist at {netlist}")
        gates = folder / "vdc_ctrl_gates.v"
        gates.write_text(gate_verilog(netlist.read_text()))

        bench = run_testbench("vdc_ctrl_tb", [BENCH / "vdc_ctrl_tb.sv", RTL, MODEL], folder)
        failures = read_count(bench, "failures", "checks")

        reset_rtl = run_testbench("vdc_ctrl_reset_rtl", [BENCH / "vdc_ctrl_reset_tb.sv", RTL], folder)
        unknown_rtl = read_count(reset_rtl, "unknown_outputs", "outputs sampled")

        # the kit's functional cell models, with a unit delay in every flop
        reset_gates = run_testbench(
            "vdc_ctrl_reset_gates",
            [BENCH / "vdc_ctrl_reset_tb.sv", gates, cells / "primitives.v", cells / "sky130_fd_sc_hd.v"],
            folder, defines=["FUNCTIONAL", "UNIT_DELAY=#1"])
        unknown_gates = read_count(reset_gates, "unknown_outputs", "outputs sampled")
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"# unknown outputs: {unknown_rtl} on the RTL, {unknown_gates} on the gate-level netlist")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {total_unknown(unknown_rtl, unknown_gates)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
