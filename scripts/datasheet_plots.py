#!/usr/bin/env python3
"""Draw the datasheet's curves from the tables that a sign-off run leaves in its run folders.

    python3 scripts/datasheet_plots.py RUN [--sweeps SWEEPS] [--out doc/datasheet]

RUN is a sign-off run's folder (build/signoff/vdc). SWEEPS, if given, is the folder of a
`make sweeps` run, whose 5 C temperature steps are drawn over the sign-off run's three points.
Every curve named here must be found, or the script stops.
"""

import argparse
import cmath
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tian  # noqa: E402

CORNERS = ("tt", "slow", "fast")
LABELS = {"tt": "tt, 5.0 V", "slow": "slow (ss), 3.0 V", "fast": "fast (ff), 5.5 V"}
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
SIZE = (6.4, 3.6)
VREF_LINE = re.compile(r"^# (-?[0-9.]+) C: ([0-9.]+) V$")
VOUT_LINE = re.compile(r"^# (-?[0-9.]+) C, ([0-9.]+) V, ([0-9.]+) mA: ([0-9.]+) V$")


class PlotError(Exception):
    pass


def folder(run, bench, name):
    path = Path(run) / "spec" / bench / name
    if not path.is_dir():
        raise PlotError(f"no run folder {path}")
    return path


def command_log(run, bench, name):
    path = folder(run, bench, name) / "command.log"
    if not path.is_file():
        raise PlotError(f"no {path}")
    return path.read_text()


def comment_points(text, pattern, source):
    points = [tuple(float(group) for group in match.groups())
              for match in map(pattern.match, text.splitlines()) if match]
    if not points:
        raise PlotError(f"{source}: no table lines")
    return points


def columns(path):
    """Real columns of a wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no table at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise PlotError(f"{path} holds too few points")
    header, rows = lines[0], lines[1:]
    try:
        values = [[float(cell) for cell in row] for row in rows]
    except ValueError as error:
        raise PlotError(f"{path}: {error}")
    if any(len(row) != len(header) for row in values):
        raise PlotError(f"{path} has a short row")
    return {name: [row[index] for row in values] for index, name in enumerate(header)}


def finish(figure, axes, out, name, title, xlabel, ylabel, legend_size=8, legend_columns=1):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.legend(fontsize=legend_size, ncol=legend_columns)
    if title:
        axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    path = Path(out) / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"datasheet_plots: {path}")


def vref_temperature(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = comment_points(command_log(run, "drift", corner), VREF_LINE, f"drift {corner}")
        axes.plot([p[0] for p in points], [p[1] for p in points], "o-", color=COLOURS[corner], label=LABELS[corner])
    finish(figure, axes, out, "vref_temperature.png", "VREF against temperature, untrimmed (extracted core)",
           "temperature (C)", "VREF (V)", 8)


def vout_temperature(run, sweeps, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = comment_points(command_log(run, "vout_trim", corner), VOUT_LINE, f"vout_trim {corner}")
        supply = {"tt": 5.0, "slow": 3.0, "fast": 5.5}[corner]
        for load, style in ((0.0, "o"), (5.0, "s")):
            chosen = sorted((p[0], p[3]) for p in points if p[1] == supply and p[2] == load)
            if not chosen:
                raise PlotError(f"vout_trim {corner}: no points at {supply:g} V and {load:g} mA")
            axes.plot(*zip(*chosen), style, color=COLOURS[corner], fillstyle="none" if load else "full",
                      label=f"{LABELS[corner]}, {load:g} mA")
            if sweeps:
                fine = comment_points(command_log(sweeps, "temp_fine", corner), VOUT_LINE, f"temp_fine {corner}")
                line = sorted((p[0], p[3]) for p in fine if p[1] == supply and p[2] == load)
                axes.plot(*zip(*line), "-" if load == 0 else "--", color=COLOURS[corner], linewidth=1)
    axes.axhspan(1.62, 1.98, color="0.9", zorder=0)
    finish(figure, axes, out, "vout_temperature.png", "Trimmed VOUT against temperature (trim at 27 C, 4.0 V)",
           "temperature (C)", "VOUT (V)", 7, 2)


def vout_supply(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = columns(folder(run, "line", f"{corner}_iload_0.001") / "line_vout.txt")
        # the supply ramp starts at 100 us; the rows before it are the start-up
        ramp = [index for index, time in enumerate(table["time"]) if time >= 100e-6]
        axes.plot([table["v(vddh)"][index] for index in ramp], [table["v(vout)"][index] for index in ramp],
                  color=COLOURS[corner], label=LABELS[corner].split(",")[0])
    finish(figure, axes, out, "vout_supply.png", "VOUT against VDDH at 1 mA, trim code 8, 20 ms ramp (schematic, extracted core)",
           "VDDH (V)", "VOUT (V)", 8)


def startup(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for supply in ("3.0", "5.5"):
            table = columns(folder(run, "startup", f"{corner}_iload_0_vdd_{supply}") / "startup_wave.txt")
            time_us = [t * 1e6 for t in table["time"]]
            axes.plot(time_us, table["v(vout)"], color=COLOURS[corner], linestyle="-" if supply == "3.0" else "--",
                      label=f"{corner}, VDDH to {supply} V")
    finish(figure, axes, out, "startup.png", "Start-up from a 10 us supply ramp, no load",
           "time (us), VDDH ramps from 0 over the first 10 us", "VOUT (V)", 7, 2)


def load_step(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = columns(folder(run, "load_step", corner) / "load_step_wave.txt")
        chosen = [(t * 1e6, v) for t, v in zip(table["time"], table["v(vout)"]) if 60e-6 <= t <= 150e-6]
        axes.plot(*zip(*chosen), color=COLOURS[corner], label=LABELS[corner])
    for limit in (1.62, 1.98):
        axes.axhline(limit, color="0.5", linewidth=0.8)
    finish(figure, axes, out, "load_step.png", "Load step, trim code 8, 200 pF",
           "time (us), 0 to 5 mA at 70 us and back at 110 us, 1 us edges", "VOUT (V)", 8)


def loop_gain(run, out):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for load, style in (("0", "-"), ("0.005", "--")):
        path = folder(run, "loop", f"tt_iload_{load}")
        freqs, voltages = tian.read_wrdata(path / "loop_vfb_v.txt")
        _, currents = tian.read_wrdata(path / "loop_vfb_i.txt")
        loop = tian.return_ratio(voltages["v(vfb_d)"], voltages["v(vfb_r)"], currents["i(vvfbprobe)"])
        gain = [20 * math.log10(abs(value)) for value in loop]
        phase = [math.degrees(value) for value in tian.unwrap([cmath.phase(value) for value in loop])]
        label = f"tt, {float(load) * 1e3:g} mA"
        gain_axes.semilogx(freqs, gain, style, color="tab:blue", label=label)
        phase_axes.semilogx(freqs, phase, style, color="tab:red", label=label)
    gain_axes.axhline(0, color="0.5", linewidth=0.8)
    gain_axes.set_title("Loop gain at VFB (Tian's method), tt, 5.0 V, trim code 8", fontsize=10)
    gain_axes.set_ylabel("loop gain (dB)")
    gain_axes.legend(fontsize=8)
    gain_axes.grid(True, alpha=0.3)
    finish(figure, phase_axes, out, "loop_gain.png", "", "frequency (Hz)", "phase (deg)")


def main(argv=None):
    global CORNERS
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="a sign-off run's folder, such as build/signoff/vdc")
    parser.add_argument("--sweeps", default=None, help="folder of a `make sweeps` run")
    parser.add_argument("--out", default="doc/datasheet")
    parser.add_argument("--corners", default="tt,slow,fast", help="corners to draw, with commas")
    args = parser.parse_args(argv)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    CORNERS = tuple(args.corners.split(","))
    try:
        vref_temperature(args.run, args.out)
        vout_temperature(args.run, args.sweeps, args.out)
        vout_supply(args.run, args.out)
        startup(args.run, args.out)
        load_step(args.run, args.out)
        loop_gain(args.run, args.out)
    except (PlotError, tian.LoopError, KeyError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
