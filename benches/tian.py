#!/usr/bin/env python3
"""Loop gain by Tian's double injection, from the AC data a loop deck wrote.

For each probe the deck runs two AC analyses: a series voltage injection, which
gives Tv = -v(drive)/v(receive), and a shunt current injection into the receiving
node, which gives Ti = i(probe)/(1 - i(probe)). The return ratio is then
T = (Tv Ti - 1)/(Tv + Ti + 2).
"""

import cmath
import math
import os
import sys
from pathlib import Path


class LoopError(Exception):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no AC data at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise LoopError(f"{path} holds too few points")
    header, rows = lines[0], lines[1:]
    if header[0] != "frequency" or len(header) % 2 != 1:
        raise LoopError(f"{path} is not a complex wrdata table")
    try:
        values = [[float(cell) for cell in row] for row in rows]
    except ValueError as error:
        raise LoopError(f"{path}: {error}")
    if any(len(row) != len(header) for row in values):
        raise LoopError(f"{path} has a short row")
    freqs = [row[0] for row in values]
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise LoopError(f"{path}: frequencies do not rise")
    columns = {}
    for index in range(1, len(header), 2):
        columns[header[index]] = [complex(row[index], row[index + 1]) for row in values]
    return freqs, columns


def return_ratio(v_drive, v_receive, i_probe):
    loop = []
    for vd, vr, ip in zip(v_drive, v_receive, i_probe):
        if vr == 0 or ip == 1:
            raise LoopError("degenerate injection (zero voltage at the receiving side)")
        tv = -vd / vr
        ti = ip / (1 - ip)
        loop.append((tv * ti - 1) / (tv + ti + 2))
    return loop


def unwrap(phases):
    out = [phases[0]]
    for value in phases[1:]:
        step = value - out[-1]
        step -= 2 * math.pi * round(step / (2 * math.pi))
        out.append(out[-1] + step)
    return out


def _crossings(freqs, values, level):
    """Every frequency where values passes level, by log interpolation, with its segment."""
    found = []
    for index in range(1, len(values)):
        a, b = values[index - 1], values[index]
        if (a - level) * (b - level) < 0 or (a != b and b == level):
            share = (a - level) / (a - b)
            log_f = math.log(freqs[index - 1]) + share * (math.log(freqs[index]) - math.log(freqs[index - 1]))
            found.append((math.exp(log_f), index, share))
    return found


def _wrap(degrees):
    """An angle in (-180, 180]."""
    value = math.fmod(degrees, 360.0)
    if value <= -180.0:
        value += 360.0
    elif value > 180.0:
        value -= 360.0
    return value


def margins(freqs, loop):
    """Unity-gain frequency, phase margin (deg) and gain margin (dB) of a return ratio.

    The phase margin is the angle between T and -1 where |T| = 1, the least over every
    unity-gain crossing, so a loop whose phase turns upward (as at PG with no load) is read
    by its distance from -1 rather than by an unwrapped phase beyond 180 degrees.
    The unity-gain frequency returned is the highest crossing.
    """
    if loop[0].real <= 0:
        raise LoopError("the loop gain at the lowest frequency is not positive (no negative feedback)")
    magnitude_db = [20 * math.log10(abs(value)) for value in loop]
    phase_deg = [math.degrees(p) for p in unwrap([cmath.phase(value) for value in loop])]
    if magnitude_db[0] <= 0:
        raise LoopError("the loop gain is below 1 at the lowest frequency")
    if magnitude_db[-1] >= 0:
        raise LoopError("the loop gain is still above 1 at the highest frequency swept")
    unity = _crossings(freqs, magnitude_db, 0.0)
    phase_margin = None
    for ugf, index, share in unity:
        phase = phase_deg[index - 1] + share * (phase_deg[index] - phase_deg[index - 1])
        margin = 180.0 - abs(_wrap(phase))
        phase_margin = margin if phase_margin is None else min(phase_margin, margin)
    ugf = unity[-1][0]
    gain_margin = None
    for level in (-180.0, 180.0, -540.0, 540.0):
        for _, index, share in _crossings(freqs, phase_deg, level):
            gain = magnitude_db[index - 1] + share * (magnitude_db[index] - magnitude_db[index - 1])
            if gain < 0:
                gain_margin = -gain if gain_margin is None else min(gain_margin, -gain)
    return ugf, phase_margin, gain_margin


def dc_gain_db(loop):
    """Loop gain at the lowest frequency swept, in dB, taken as the DC gain."""
    if loop[0].real <= 0:
        raise LoopError("the loop gain at the lowest frequency is not positive (no negative feedback)")
    return 20 * math.log10(abs(loop[0]))


def probe(folder, name):
    freqs, voltages = read_wrdata(Path(folder) / f"loop_{name}_v.txt")
    freqs_i, currents = read_wrdata(Path(folder) / f"loop_{name}_i.txt")
    if freqs_i != freqs:
        raise LoopError(f"probe {name}: the two injections were swept differently")
    drive, receive = f"v({name}_d)", f"v({name}_r)"
    current = f"i(v{name}probe)"
    for key, table in ((drive, voltages), (receive, voltages), (current, currents)):
        if key not in table:
            raise LoopError(f"probe {name}: no column {key}")
    loop = return_ratio(voltages[drive], voltages[receive], currents[current])
    return margins(freqs, loop) + (dc_gain_db(loop),)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR", ".")
    names = args or ["vfb", "pg"]
    try:
        results = {name: probe(folder, name) for name in names}
    except LoopError as error:
        print(f"tian: {error}", file=sys.stderr)
        return 1
    for name, (ugf, pm, gm, dc) in results.items():
        print(f"pm_{name}_deg = {pm:.3f}")
        print(f"ugf_{name}_khz = {ugf / 1e3:.4g}")
        if gm is not None:
            print(f"gm_{name}_db = {gm:.3f}")
        print(f"dc_gain_{name}_db = {dc:.2f}")
    print(f"pm_deg = {min(result[1] for result in results.values()):.3f}")
    # the static error of VOUT from the loop gain alone is 1/(1 + T0)
    dc = min(result[3] for result in results.values())
    print(f"dc_gain_db = {dc:.2f}")
    print(f"gain_error_pct = {100 / (1 + 10 ** (dc / 20)):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
