#!/usr/bin/env python3
"""Output noise of VREF and VOUT from 10 Hz to 100 kHz, for the datasheet.

ngspice's .noise leaves out the thermal noise of the res_xhigh_po bodies, which are
behavioural resistors in the kit. We add it here: a 1 A AC current across each body gives
its transfer impedance to VREF and VOUT, and 4kT/R times that squared is its density.
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import vdcsim  # noqa: E402

BOLTZMANN = 1.380649e-23
F_START, F_STOP = 10.0, 100e3
POINTS_PER_DECADE = 20
CODE = 8

# the top cell's pins as the bench wires them (vdcsim.macro)
TOP_PINS = ["vddh", "0", "en", "trim0", "trim1", "trim2", "trim3", "test_en", "tck", "tdi", "vout", "atest"]
XHIGH = re.compile(r"^\s*(x\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po_(\d)p(\d+)\s+.*?\bl=([0-9.eE+-]+)",
                   re.IGNORECASE)


def subckt_lines(text):
    """{cell: (pins, body lines)} of every subcircuit in a netlist, names in lower case."""
    cells, name = {}, None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            name = fields[1].lower()
            cells[name] = ([pin.lower() for pin in fields[2:]], [])
        elif fields and fields[0].lower().startswith(".ends"):
            name = None
        elif name is not None:
            cells[name][1].append(line)
    return cells


def top_nets(top_text):
    """{cell instance name: {cell pin: bench net}} for the instances of the top cell vdc."""
    cells = subckt_lines(top_text)
    if "vdc" not in cells:
        raise vdcsim.BenchError("the top cell vdc was not found")
    pins, lines = cells["vdc"]
    if len(pins) != len(TOP_PINS):
        raise vdcsim.BenchError("the top cell's pins differ from the bench's")
    outside = dict(zip(pins, TOP_PINS))
    instances = {}
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        nets = [outside.get(net.lower(), f"xdut.{net.lower()}") for net in fields[1:-1]]
        instances[fields[0].lower()] = (fields[-1].lower(), nets)
    return instances


def xhigh_bodies(text, top_text, sheet_ohm):
    """(name, node_a, node_b, ohms) of every res_xhigh_po body with a signal on it, by bench node.

    A body with both ends on the cell's VSS (a dummy) carries nothing and is skipped.
    """
    cells = subckt_lines(text)
    bodies = []
    for instance, (cell, nets) in top_nets(top_text).items():
        if cell not in cells:
            continue
        pins, lines = cells[cell]
        if len(pins) != len(nets):
            raise vdcsim.BenchError(f"{instance}: {len(nets)} nets on the {len(pins)} pins of {cell}")
        outside = dict(zip(pins, nets))
        for line in lines:
            match = XHIGH.match(line)
            if not match:
                continue
            name, node_a, node_b = match.group(1).lower(), match.group(2).lower(), match.group(3).lower()
            if outside.get(node_a) == "0" and outside.get(node_b) == "0":
                continue
            width_um = float(f"{match.group(4)}.{match.group(5)}")
            ohms = sheet_ohm * float(match.group(6)) / width_um
            nodes = [outside.get(node, f"xdut.{instance}.{node}") for node in (node_a, node_b)]
            bodies.append((f"xdut.{instance}.{name}", nodes[0], nodes[1], ohms))
    if not bodies:
        raise vdcsim.BenchError("no res_xhigh_po body with a signal on it was found")
    return bodies


def integrate(freqs, density_v2):
    """Trapezoidal integral of a density in V^2/Hz over frequency, in V^2."""
    if len(freqs) != len(density_v2) or len(freqs) < 2:
        raise vdcsim.BenchError("noise table is too short or uneven")
    total = 0.0
    for index in range(1, len(freqs)):
        step = freqs[index] - freqs[index - 1]
        if step <= 0:
            raise vdcsim.BenchError("noise frequencies do not rise")
        total += 0.5 * (density_v2[index] + density_v2[index - 1]) * step
    return total


def read_table(path, columns):
    rows = []
    for line in Path(path).read_text().splitlines()[1:]:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise vdcsim.BenchError(f"{path}: row of {len(fields)} fields")
        rows.append([float(field) for field in fields])
    if not rows:
        raise vdcsim.BenchError(f"{path} is empty")
    return rows


def main():
    try:
        corner = vdcsim.Corner()
        netlist = corner.netlist_at(corner.temp)
        top = Path(__file__).resolve().parents[2] / "ip" / "vdc.sp"
        bodies = xhigh_bodies(vdcsim.inline(netlist), top.read_text(), corner.xhigh_rs)
        sweep = f"dec {POINTS_PER_DECADE} {F_START:g} {F_STOP:g}"
        sources = [f"inoise{index} {a} {b} dc 0 ac 0" for index, (_, a, b, _) in enumerate(bodies)]
        control = ["op", "echo \"vout_op = $&v(vout)\"", "echo \"vref_op = $&v(xdut.vref)\"",
                   "set wr_singlescale", "set wr_vecnames"]
        # each noise analysis adds a spectrum plot and an integral plot: noise1 and noise2, then noise3 and noise4
        for plot, (output, tag) in zip(("noise1", "noise3"), (("v(vout)", "vout"), ("v(xdut.vref)", "vref"))):
            control += [f"noise {output} vsup {sweep}",
                        f"echo \"{tag}_total = $&onoise_total\"",
                        f"setplot {plot}",
                        f"wrdata noise_{tag}.txt onoise_spectrum"]
        for index in range(len(bodies)):
            control += ["alter @vsup[acmag] = 0" if index == 0 else "",
                        f"alter @inoise{index}[acmag] = 1",
                        f"ac {sweep}",
                        f"wrdata xhigh_{index}.txt v(vout) v(xdut.vref)",
                        f"alter @inoise{index}[acmag] = 0"]
        body = vdcsim.macro(f"dc {corner.vdd} ac 1", CODE) + "\n" + "\n".join(sources)
        text = vdcsim.deck(corner, "output noise, 10 Hz to 100 kHz", netlist, corner.temp, body, "\n".join(control))
        figures = vdcsim.run(corner, "noise", text, ["vout_op", "vref_op", "vout_total", "vref_total"])

        kelvin = corner.temp + 273.15
        results = {}
        for column, tag in ((1, "vout"), (2, "vref")):
            spectrum = read_table(corner.folder / f"noise_{tag}.txt", 2)
            freqs = [row[0] for row in spectrum]
            density = [row[1] ** 2 for row in spectrum]
            if any(not math.isfinite(value) for value in density):
                raise vdcsim.BenchError(f"{tag}: the noise spectrum is not finite")
            ngspice_v2 = integrate(freqs, density)
            added = [0.0] * len(freqs)
            for index, (name, _, _, ohms) in enumerate(bodies):
                table = read_table(corner.folder / f"xhigh_{index}.txt", 5)
                if [row[0] for row in table] != freqs:
                    raise vdcsim.BenchError(f"{name}: AC and noise frequencies differ")
                current_density = 4 * BOLTZMANN * kelvin / ohms
                part = [current_density * (row[2 * column - 1] ** 2 + row[2 * column] ** 2) for row in table]
                share = integrate(freqs, part)
                print(f"# {tag}: {name} ({ohms / 1e3:.0f} kOhm) adds {math.sqrt(share) * 1e6:.2f} uV rms")
                added = [a + b for a, b in zip(added, part)]
            added_v2 = integrate(freqs, added)
            results[tag] = (ngspice_v2, added_v2)
            spot = min(range(len(freqs)), key=lambda i: abs(freqs[i] - 1e3))
            print(f"# {tag}: {math.sqrt(density[spot] + added[spot]) * 1e9:.0f} nV/rtHz at {freqs[spot]:.0f} Hz")
    except (vdcsim.BenchError, vdcsim.xhigh_repair.RepairError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"# VOUT {figures['vout_op'][-1]:.4f} V, VREF {figures['vref_op'][-1]:.4f} V at the operating point")
    for tag, (ngspice_v2, added_v2) in results.items():
        print(f"# {tag}: {math.sqrt(ngspice_v2) * 1e6:.2f} uV rms from ngspice, "
              f"{math.sqrt(added_v2) * 1e6:.2f} uV rms from the res_xhigh_po bodies")
        print(f"{tag}_noise_uv = {math.sqrt(ngspice_v2 + added_v2) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
