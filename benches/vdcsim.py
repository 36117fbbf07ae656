"""Shared pieces of the command benches: corner settings, netlists at a temperature,
the macro's bench wiring, ngspice runs and the figures they print."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import xhigh_repair  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
TARGET_V = 1.8
TRIM_CODES = range(16)


class BenchError(Exception):
    pass


class Corner:
    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.xhigh_rs = float(environ["SIGNOFF_XHIGH_RS"])
            self.vio = float(environ["SIGNOFF_VIO"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set (run through signoff)")
        except ValueError as error:
            raise BenchError(f"unreadable corner setting: {error}")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"no file at {path}")

    def netlist_at(self, temp_c, source_temp_c=None, extra=()):
        """The cells, and any extra schematics, with every res_xhigh_po moved to temp_c.

        The cells' lengths are taken as stamped for source_temp_c, by default the corner's own
        temperature (the per-corner netlists of the whole-macro configuration); an extraction
        holds drawn lengths, which stand for 25 C. Extra netlists always hold drawn lengths.
        """
        source_temp_c = self.temp if source_temp_c is None else source_temp_c
        text, count = xhigh_repair.repair(inline(self.netlist), temp_c, from_temp_c=source_temp_c)
        if count == 0:
            raise BenchError(f"{self.netlist} holds no res_xhigh_po to restamp")
        for path in extra:
            more, more_count = xhigh_repair.repair(inline(path), temp_c)
            if more_count == 0:
                raise BenchError(f"{path} holds no res_xhigh_po to restamp")
            text += more
        path = self.folder / f"cells_{temp_c:g}C.spice".replace("-", "m")
        path.write_text(text)
        return path


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def subcircuits(path):
    """Names of the subcircuits that a netlist defines, includes followed, in lower case."""
    return {name.lower() for name in SUBCKT.findall(inline(path))}


INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)


def inline(path, depth=0):
    """A netlist's text with its .include lines replaced by the files they name."""
    path = Path(path)
    if depth > 8:
        raise BenchError(f"{path}: includes nest too deep")
    if not path.is_file():
        raise BenchError(f"no netlist at {path}")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(1))
            lines.append(inline(target if target.is_absolute() else path.parent / target, depth + 1).rstrip("\n"))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def parse_figures(text):
    """Every 'name = number' line of an ngspice log, as lists in order of printing."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"garbled figure line: {line.strip()}")
            figures.setdefault(match.group(1), []).append(value)
    return figures


def run(corner, name, deck, expect):
    """Run one deck in the corner's folder and return its figures; every name in expect must print."""
    path = corner.folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (corner.folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if re.match(r"^\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line:
            raise BenchError(f"{name}: {line.strip()}")
    figures = parse_figures(log)
    for key in expect:
        values = figures.get(key)
        if not values:
            raise BenchError(f"{name}: no figure {key} in the log")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{name}: {key} is not finite")
    return figures


def choose_trim(table, target=TARGET_V):
    """The code whose VOUT lies nearest the target; on a tie the lower code."""
    if not table:
        raise BenchError("no trim code was measured")
    for code, value in table.items():
        if not math.isfinite(value):
            raise BenchError(f"code {code}: VOUT is not finite")
    return min(sorted(table), key=lambda code: abs(table[code] - target))


def box_drift(points, nominal_temp=27.0):
    """Box-method drift in ppm/C: spread over the value at nominal_temp and the temperature span."""
    if len(points) < 2:
        raise BenchError("the box method needs two temperatures or more")
    temps = [temp for temp, _ in points]
    values = [value for _, value in points]
    if not all(math.isfinite(value) for value in values):
        raise BenchError("a reference value is not finite")
    if nominal_temp not in temps:
        raise BenchError(f"no value at {nominal_temp:g} C")
    nominal = values[temps.index(nominal_temp)]
    span = max(temps) - min(temps)
    if nominal <= 0 or span <= 0:
        raise BenchError("the nominal value or the temperature span is not positive")
    return (max(values) - min(values)) / (nominal * span) * 1e6


def macro(vdd_source, code, en="vddh", test_en="0", tck="0", tdi="0", iload="0"):
    """The top cell with its bench: supply, static pins, tester pins through 50 ohm, SRAM and tester loads.

    Static pins are tied to VDDH or VSS through unity-gain sources of VDDH, so that a
    control block can alter the code or the supply. Source texts are ngspice values.
    """
    trims = [(code >> bit) & 1 for bit in range(4)] if code in TRIM_CODES else None
    if trims is None:
        raise BenchError(f"trim code {code} is out of range")
    lines = [f"vsup vddh 0 {vdd_source}"]
    if en == "vddh":
        lines.append("een en 0 vddh 0 1")
    else:
        lines += [f"ven en_src 0 {en}", "ren en_src en 50"]
    for bit, level in enumerate(trims):
        lines.append(f"etrim{bit} trim{bit} 0 vddh 0 {level}")
    lines += [
        f"vtesten testen_src 0 {test_en}",
        "rtesten testen_src test_en 50",
        f"vtck tck_src 0 {tck}",
        "rtck tck_src tck 50",
        f"vtdi tdi_src 0 {tdi}",
        "rtdi tdi_src tdi 50",
        "vbias vbias 0 5",
        f"iload vbias iref {iload}",
        "xload vout 0 iref sram_load",
        "xtester atest 0 tester",
        "xdut vddh 0 en trim0 trim1 trim2 trim3 test_en tck tdi vout atest vdc",
    ]
    return "\n".join(lines)


def alter_code(code):
    """Control lines that set the trim pins to a code."""
    if code not in TRIM_CODES:
        raise BenchError(f"trim code {code} is out of range")
    return "\n".join(f"alter @etrim{bit}[gain] = {(code >> bit) & 1}" for bit in range(4))


# VREFD/VREF is the reference divider's length ratio at every state of the circuit. Every operating
# point of the macro ends in gmin stepping (dc_convergence in signoff/pending), which can stop at a
# point that is not a solution with VREFD off that ratio: at slow, trim code 9 read VREFD 97 mV low and
# VOUT 1.653 V, and the next op at the same code read 1.814 V. Such a point is solved again, at most
# OP_TRIES times in all, and a bench fails if the ratio is still off. The ratio is read from the legs
# of the netlist that is simulated, so a divider with other legs is judged by its own ratio.
REFDIV_TOLERANCE = 0.005
OP_TRIES = 4
REFDIV_CELL = "vdc_refdiv"


def divider_ratio(netlist):
    """VREFD/VREF that the reference divider's legs give: the lower leg's length over both legs'.

    Both legs are res_xhigh_po bodies of one width, restamped by the same factor at a temperature,
    so their length ratio is the divider's ratio (0.650 for legs of 7 and 13 units).
    """
    legs = {}
    inside = False
    for line in inline(netlist).splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == REFDIV_CELL
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or len(fields) < 6 or "res_xhigh_po" not in fields[4].lower():
            continue
        nodes = (fields[1].lower(), fields[2].lower())
        leg = {("vref", "vrefd"): "upper", ("vrefd", "vss"): "lower"}.get(nodes)
        lengths = [field[2:] for field in fields[5:] if field.lower().startswith("l=")]
        if leg is None or len(lengths) != 1:
            raise BenchError(f"{netlist}: cannot read the divider leg '{line.strip()}'")
        if leg in legs:
            raise BenchError(f"{netlist}: more than one {leg} leg in {REFDIV_CELL}")
        try:
            legs[leg] = (fields[4].lower(), float(lengths[0]))
        except ValueError:
            raise BenchError(f"{netlist}: the length of '{line.strip()}' is not a plain number")
    if set(legs) != {"upper", "lower"}:
        raise BenchError(f"{netlist}: {REFDIV_CELL} has no upper and lower res_xhigh_po leg")
    if legs["upper"][0] != legs["lower"][0]:
        raise BenchError(f"{netlist}: the divider's legs are of two widths, so lengths give no ratio")
    upper, lower = legs["upper"][1], legs["lower"][1]
    if upper <= 0 or lower <= 0:
        raise BenchError(f"{netlist}: a divider leg has no length")
    return lower / (upper + lower)


def solved_op(ratio, vref="v(xdut.vref)", vrefd="v(xdut.vrefd)"):
    """Control lines: op, and op again while VREFD/VREF is off the divider's ratio."""
    return "\n".join([
        "op",
        "set op_tries = 1",
        f"while abs({vrefd} / {vref} - {ratio:.6f}) > {REFDIV_TOLERANCE} & $op_tries < {OP_TRIES}",
        "op",
        "let op_next = $op_tries + 1",
        "set op_tries = \"$&op_next\"",
        "end",
    ])


def ratio_line(name, vref="v(xdut.vref)", vrefd="v(xdut.vrefd)"):
    """Control lines that print 'name_ratio' = VREFD/VREF of the last operating point."""
    return f"let {name}_ratio = {vrefd} / {vref}\necho \"{name}_ratio = $&{name}_ratio\""


def checked_op(name, ratio, vout="v(vout)", vref="v(xdut.vref)", vrefd="v(xdut.vrefd)"):
    """Control lines: solved_op, then 'name' = VOUT and 'name_ratio' = VREFD/VREF printed."""
    return "\n".join([solved_op(ratio, vref, vrefd), f"echo \"{name} = $&{vout}\"", ratio_line(name, vref, vrefd)])


def check_ratios(figures, name, ratio, count=1):
    """Fail unless count ratios were printed under name and each is on the divider's ratio."""
    ratios = figures.get(f"{name}_ratio", [])
    if len(ratios) != count:
        raise BenchError(f"{name}: {len(ratios)} divider ratios printed where {count} were expected")
    for index, value in enumerate(ratios):
        if abs(value - ratio) > REFDIV_TOLERANCE:
            raise BenchError(f"{name}, point {index + 1}: VREFD/VREF is {value:.4f} against the legs' "
                             f"{ratio:.4f} after {OP_TRIES} operating points, not a state of the circuit")


# Benches that clock the controller need a tighter truncation error. With the default
# trtol, the trapezoidal steps through a TCK edge can leave a bit-counter flop set.
LOGIC_OPTIONS = ".option trtol=1"


def deck(corner, title, netlist, temp_c, body, control):
    root = Path(__file__).resolve().parents[1]
    return "\n".join([
        f"* {title}",
        f".include {corner.header}",
        f".include {netlist}",
        f".include {root / 'ip' / 'vdc.sp'}",
        f".include {root / 'benches' / 'lib' / 'loads.sp'}",
        f".temp {temp_c:g}",
        body,
        ".control",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
        "",
    ])


def shift_word(bits, start_s, period_s=100e-9, vio=1.8, edge_s=1e-9):
    """PWL texts for TCK and TDI that shift bits (first element first) on rising TCK edges."""
    tck, tdi = [(0.0, 0.0)], [(0.0, 0.0)]
    for index, bit in enumerate(bits):
        t0 = start_s + index * period_s
        level = vio if bit else 0.0
        tdi += [(t0, tdi[-1][1]), (t0 + edge_s, level)]
        tck += [(t0 + period_s / 2, 0.0), (t0 + period_s / 2 + edge_s, vio),
                (t0 + period_s - edge_s, vio), (t0 + period_s, 0.0)]
    return tck, tdi


def pwl(points):
    cleaned = []
    for time, value in points:
        if cleaned and time <= cleaned[-1][0]:
            if time < cleaned[-1][0]:
                raise BenchError("PWL times must rise")
            cleaned[-1] = (time, value)
            continue
        cleaned.append((time, value))
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in cleaned) + ")"
