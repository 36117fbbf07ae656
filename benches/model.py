#!/usr/bin/env python3
"""Real-number model of the macro: parameters from block runs, then VOUT against the transistors."""

import math
import subprocess
import sys
from pathlib import Path

import drift
import vdcsim
import vout_trim

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "vdc_model.sv"
DRIVER = ROOT / "benches" / "model_tb.sv"

TEMP_REF_C = 27.0
LINE_VDD = 4.0
CORE_TEMPS_C = (-40.0, -20.0, 0.0, 27.0, 50.0, 75.0, 100.0, 125.0)
LOOP_TEMPS_C = (-40.0, 27.0, 125.0)
LOOP_POINTS = ((3.0, 0.0), (4.0, 0.0), (5.5, 0.0), (4.0, 0.001), (4.0, 0.005))
LOOP_CODE = 8
SINK_TEMPS_C = (-40.0, 27.0, 125.0)
SINK_VOUT = 1.8
DROPOUT_VDD = 3.0
DROPOUT_LOAD_A = 0.005
# Held above any VREFD of the core, so that the loop asks for more than 3.0 V at code 15
DROPOUT_VREFD = 2.4
DROPOUT_CODE = 15
BUFFER_VFB = 1.45
COMPARE_TEMPS_C = CORE_TEMPS_C
GRID_SUPPLIES = tuple(3.0 + 0.25 * step for step in range(11))
GRID_TEMPS_C = tuple(-40.0 + 5.0 * step for step in range(34))
GRID_LOADS_A = tuple(0.0005 * step for step in range(11))
# A loop state whose VREF differs from the core run's by more than this is taken as a false operating point
VREF_AGREEMENT_V = 0.01

PARAM_NAMES = (
    "vref_27", "vref_tc1", "vref_tc2", "refdiv_ratio",
    "offset_27", "offset_tc1", "offset_tc2", "line_gain", "load_gain",
    "ron", "sink_27", "sink_tc1", "buffer_offset_vref", "buffer_offset_vfb",
) + tuple(f"tap_ratio_{code}" for code in vdcsim.TRIM_CODES)


# fitting

def solve(matrix, vector):
    """Solve a small square system by Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(map(float, row)) + [float(value)] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise vdcsim.BenchError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    solution = [0.0] * size
    for row in reversed(range(size)):
        total = rows[row][size] - sum(rows[row][index] * solution[index] for index in range(row + 1, size))
        solution[row] = total / rows[row][row]
    return solution


def least_squares(design, values):
    """Coefficients that minimise the squared error of design @ coefficients against values."""
    if not design or len(design) != len(values):
        raise vdcsim.BenchError("the fit has no points, or rows and values differ in number")
    width = len(design[0])
    if len(design) < width:
        raise vdcsim.BenchError(f"{len(design)} points cannot fit {width} coefficients")
    for row, value in zip(design, values):
        if len(row) != width or not all(math.isfinite(item) for item in list(row) + [value]):
            raise vdcsim.BenchError("a fit point is garbled or not finite")
    normal = [[sum(row[i] * row[j] for row in design) for j in range(width)] for i in range(width)]
    right = [sum(row[i] * value for row, value in zip(design, values)) for i in range(width)]
    return solve(normal, right)


def fit_temperature(points, order=2):
    """Polynomial in (T - 27 C) through (temperature, value) points: [constant, tc1, tc2, ...]."""
    temps = [temp for temp, _ in points]
    if len(set(temps)) <= order:
        raise vdcsim.BenchError(f"a fit of order {order} needs {order + 1} temperatures or more")
    design = [[(temp - TEMP_REF_C) ** power for power in range(order + 1)] for temp in temps]
    return least_squares(design, [value for _, value in points])


def fit_loop(points):
    """Offset over temperature, line and load gains from (temp, vdd, load, vfb - vrefd) points.

    Each temperature gets its own offset at LINE_VDD and no load, and one line and one load gain
    serve every temperature. The offsets are then fitted by a quadratic in temperature.
    """
    temps = sorted({point[0] for point in points})
    design, values = [], []
    for temp, vdd, load, offset in points:
        row = [1.0 if temp == other else 0.0 for other in temps]
        design.append(row + [vdd - LINE_VDD, load])
        values.append(offset)
    if len(temps) < 3:
        raise vdcsim.BenchError("the loop offset needs three temperatures or more")
    solution = least_squares(design, values)
    offsets = list(zip(temps, solution[:len(temps)]))
    constant, tc1, tc2 = fit_temperature(offsets)
    return {"offset_27": constant, "offset_tc1": tc1, "offset_tc2": tc2,
            "line_gain": solution[-2], "load_gain": solution[-1]}, offsets


def polynomial(coefficients, temp_c):
    return sum(value * (temp_c - TEMP_REF_C) ** power for power, value in enumerate(coefficients))


# comparison

def largest_error_mv(model, transistors):
    """Largest |model - transistor| in mV over the temperatures that both give."""
    if not transistors:
        raise vdcsim.BenchError("no transistor VOUT to compare")
    missing = sorted(set(transistors) - set(model))
    if missing:
        raise vdcsim.BenchError(f"the model gave no VOUT at {', '.join(f'{temp:g}' for temp in missing)} C")
    worst = None
    for temp, vout in transistors.items():
        if not (math.isfinite(vout) and math.isfinite(model[temp])):
            raise vdcsim.BenchError(f"VOUT is not finite at {temp:g} C")
        error = abs(model[temp] - vout) * 1e3
        if worst is None or error > worst:
            worst = error
    return worst


def grid_extremes(values):
    """Lowest and highest VOUT of the grid."""
    if not values:
        raise vdcsim.BenchError("the grid gave no points")
    if not all(math.isfinite(value) for value in values):
        raise vdcsim.BenchError("a grid VOUT is not finite")
    return min(values), max(values)


# Icarus

def write_params(path, params):
    missing = [name for name in PARAM_NAMES if name not in params]
    if missing:
        raise vdcsim.BenchError(f"no value for {', '.join(missing)}")
    lines = ["# vdc_model parameters from the block runs"]
    for name in PARAM_NAMES:
        value = params[name]
        if not math.isfinite(value):
            raise vdcsim.BenchError(f"{name} is not finite")
        lines.append(f"{name} {value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_points(path, points):
    """Model inputs, one line a point: vddh temp_c iload trim en sel buf_en sink_en."""
    lines = []
    for vddh, temp_c, iload, code, en, sel, buf_en, sink_en in points:
        if code not in vdcsim.TRIM_CODES:
            raise vdcsim.BenchError(f"trim code {code} is out of range")
        lines.append(f"{vddh:.6g} {temp_c:.6g} {iload:.6g} {code} {en} {sel} {buf_en} {sink_en}")
    Path(path).write_text("\n".join(lines) + "\n")


def parse_results(text, count):
    """'result INDEX vout vref vfb atest' lines of the driver, in order; exactly count of them."""
    results = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "result":
            continue
        if len(fields) != 6:
            raise vdcsim.BenchError(f"garbled model output: {line.strip()}")
        try:
            index = int(fields[1])
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise vdcsim.BenchError(f"garbled model output: {line.strip()}")
        if index != len(results):
            raise vdcsim.BenchError(f"model output point {index} out of order")
        if not all(math.isfinite(value) for value in values):
            raise vdcsim.BenchError(f"model output point {index} is not finite")
        results.append(dict(zip(("vout", "vref", "vfb", "atest"), values)))
    if len(results) != count:
        raise vdcsim.BenchError(f"the model gave {len(results)} points of {count}")
    return results


def compile_model(folder):
    binary = Path(folder) / "vdc_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(DRIVER), str(MODEL)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not binary.is_file():
        raise vdcsim.BenchError(f"iverilog failed: {(result.stdout + result.stderr).strip()}")
    return binary


def run_model(binary, params_path, points, name):
    folder = Path(binary).parent
    points_path = folder / f"{name}_points.txt"
    write_points(points_path, points)
    result = subprocess.run(["vvp", "-n", str(binary), f"+vdc_params={params_path}", f"+points={points_path}"],
                            cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    flagged = [line for line in log.splitlines() if line.startswith(("FATAL", "ERROR", "VVP error"))]
    if result.returncode != 0 or flagged:
        raise vdcsim.BenchError(f"{name}: vvp exited with {result.returncode}: {log.strip()[-400:]}")
    return parse_results(log, len(points))


# block runs

def trim_levels(code):
    """(bit, level) of each tap-select bit of a code, low bit first."""
    return [(bit, (code >> bit) & 1) for bit in range(4)]


def trim_sources(code):
    """Tap-select levels of a code as sources of VDDH, true and complement for each bit."""
    return "\n".join(f"et{bit} t{bit} 0 vddh 0 {level}\net{bit}b t{bit}b 0 vddh 0 {1 - level}"
                     for bit, level in trim_levels(code))


def alter_trim(code):
    return "\n".join(f"alter @et{bit}[gain] = {level}\nalter @et{bit}b[gain] = {1 - level}"
                     for bit, level in trim_levels(code))


OUTPUT_STAGE = "xout vddh 0 pg vout vfb isns t0 t0b t1 t1b t2 t2b t3 t3b sink vdc_out"


def core_run(corner):
    """VREF and VREFD of the core loaded by the divider, from the end of a start-up transient."""
    points = []
    for temp_c in CORE_TEMPS_C:
        control = "\n".join([
            "tran 20n 40u 0 100n uic",
            "meas tran vref_end avg v(vref) from=35u to=40u",
            "meas tran vrefd_end avg v(vrefd) from=35u to=40u",
            "echo \"core_vref = $&vref_end\"",
            "echo \"core_vrefd = $&vrefd_end\"",
        ])
        text = vdcsim.deck(corner, f"core VREF at {temp_c:g} C", corner.netlist_at(temp_c), temp_c,
                           drift.BODY.format(vdd=corner.vdd), control)
        figures = vdcsim.run(corner, name_at("core", temp_c), text, ["core_vref", "core_vrefd"])
        vref, vrefd = figures["core_vref"][-1], figures["core_vrefd"][-1]
        if not (1.0 < vref < 3.5 and 0.0 < vrefd < vref):
            raise vdcsim.BenchError(f"core at {temp_c:g} C: VREF {vref:.4f} V, VREFD {vrefd:.4f} V")
        points.append((temp_c, vref, vrefd))
    return points


def divider_run(corner, vref):
    """VREFD/VREF of vdc_refdiv driven at the core's VREF, and VFB/VOUT at every trim code."""
    body = "\n".join([
        f"vsup vddh 0 {corner.vdd}",
        f"vref vref 0 {vref:.6f}",
        "xrefdiv vref vrefd 0 vdc_refdiv",
        f"vout vout 0 {SINK_VOUT}",
        "vpg pg vddh 0",
        "visns isns 0 0",
        "vsink sink 0 0",
        trim_sources(0),
        OUTPUT_STAGE,
    ])
    lines = ["op", "let refdiv = v(vrefd) / v(vref)", "echo \"refdiv_ratio = $&refdiv\""]
    for code in vdcsim.TRIM_CODES:
        lines += [alter_trim(code), "op", "let tap = v(vfb) / v(vout)", f"echo \"tap_ratio_{code} = $&tap\""]
    text = vdcsim.deck(corner, "reference divider and feedback taps", corner.netlist_at(TEMP_REF_C),
                       TEMP_REF_C, body, "\n".join(lines))
    expect = ["refdiv_ratio"] + [f"tap_ratio_{code}" for code in vdcsim.TRIM_CODES]
    figures = vdcsim.run(corner, "divider", text, expect)
    return {name: figures[name][-1] for name in expect}


LOOP_BODY = """vsup vddh 0 {vdd}
een enh 0 vddh 0 1
venb enhb 0 0
xcore vddh 0 enh enhb vref ibea ibtb vdc_core
xtb_diode ibtb ibtb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xea vddh 0 enh enhb vrefd vfb ibea isns pg vout vdc_ea
vsink sink 0 0
vbias vbias 0 5
iload vbias iref 0
xload vout 0 iref sram_load
"""


def loop_run(corner, core_vref):
    """VFB - VREFD of the regulation loop over supply and load, at each loop temperature."""
    points = []
    ratio = vdcsim.divider_ratio(corner.netlist)
    for temp_c in LOOP_TEMPS_C:
        body = LOOP_BODY.format(vdd=LINE_VDD) + "\n".join([
            "xrefdiv vref vrefd 0 vdc_refdiv", trim_sources(LOOP_CODE), OUTPUT_STAGE])
        lines = []
        for vdd, load in LOOP_POINTS:
            lines += [f"alter vsup dc = {vdd}", f"alter iload dc = {load}", vdcsim.solved_op(ratio, "v(vref)", "v(vrefd)"),
                      vdcsim.ratio_line("loop", "v(vref)", "v(vrefd)"),
                      "echo \"loop_vref = $&v(vref)\"",
                      "echo \"loop_vrefd = $&v(vrefd)\"",
                      "echo \"loop_vfb = $&v(vfb)\"",
                      "echo \"loop_vout = $&v(vout)\""]
        text = vdcsim.deck(corner, f"loop offset, line and load at {temp_c:g} C", corner.netlist_at(temp_c),
                           temp_c, body, "\n".join(lines))
        names = ["loop_vref", "loop_vrefd", "loop_vfb", "loop_vout"]
        figures = vdcsim.run(corner, name_at("loop", temp_c), text, names)
        vdcsim.check_ratios(figures, "loop", ratio, len(LOOP_POINTS))
        for name in names:
            if len(figures[name]) != len(LOOP_POINTS):
                raise vdcsim.BenchError(f"loop at {temp_c:g} C: {len(figures[name])} values of {name}")
        for index, (vdd, load) in enumerate(LOOP_POINTS):
            vref = figures["loop_vref"][index]
            if abs(vref - core_vref[temp_c]) > VREF_AGREEMENT_V:
                raise vdcsim.BenchError(f"loop at {temp_c:g} C, {vdd:g} V, {load * 1e3:g} mA: VREF {vref:.4f} V "
                                        f"against {core_vref[temp_c]:.4f} V from the core run, a false operating point")
            points.append((temp_c, vdd, load, figures["loop_vfb"][index] - figures["loop_vrefd"][index]))
    return points


def dropout_run(corner):
    """Pass resistance with the loop driven into dropout at 3.0 V and 5 mA, at each loop temperature."""
    values = []
    for temp_c in LOOP_TEMPS_C:
        body = LOOP_BODY.format(vdd=DROPOUT_VDD) + "\n".join([
            f"vrefd vrefd 0 {DROPOUT_VREFD}", trim_sources(DROPOUT_CODE), OUTPUT_STAGE])
        lines = [f"alter iload dc = {DROPOUT_LOAD_A}", "op",
                 "let ron = (v(vddh) - v(vout)) / " + f"{DROPOUT_LOAD_A}",
                 "echo \"dropout_vout = $&v(vout)\"",
                 "echo \"dropout_ron = $&ron\""]
        text = vdcsim.deck(corner, f"dropout at {temp_c:g} C", corner.netlist_at(temp_c), temp_c, body,
                           "\n".join(lines))
        figures = vdcsim.run(corner, name_at("dropout", temp_c), text, ["dropout_vout", "dropout_ron"])
        ron = figures["dropout_ron"][-1]
        if not ron > 0:
            raise vdcsim.BenchError(f"dropout at {temp_c:g} C: VOUT {figures['dropout_vout'][-1]:.4f} V is not below "
                                    f"the supply, so the loop was not in dropout")
        values.append((temp_c, ron))
    return values


def sink_run(corner):
    """Test sink current at VOUT = 1.8 V, on against off, at each sink temperature."""
    points = []
    for temp_c in SINK_TEMPS_C:
        body = "\n".join([
            f"vsup vddh 0 {corner.vdd}",
            f"vout vout 0 {SINK_VOUT}",
            "vpg pg vddh 0",
            "visns isns 0 0",
            "esink sink 0 vddh 0 0",
            trim_sources(LOOP_CODE),
            OUTPUT_STAGE,
        ])
        lines = ["op", "echo \"sink_off_a = $&i(vout)\"", "alter @esink[gain] = 1", "op",
                 "echo \"sink_on_a = $&i(vout)\""]
        text = vdcsim.deck(corner, f"test sink at {temp_c:g} C", corner.netlist_at(temp_c), temp_c, body,
                           "\n".join(lines))
        figures = vdcsim.run(corner, name_at("sink", temp_c), text, ["sink_off_a", "sink_on_a"])
        # the source's current flows into its positive node, so the sink's current is the fall in i(vout)
        points.append((temp_c, figures["sink_off_a"][-1] - figures["sink_on_a"][-1]))
    return points


def buffer_run(corner):
    """ATEST less its input through the test mux and buffer into the tester, VREF and then VFB selected."""
    body = "\n".join([
        f"vsup vddh 0 {corner.vdd}",
        "een enh 0 vddh 0 1",
        "venb enhb 0 0",
        "xcore vddh 0 enh enhb vref ibea ibtb vdc_core",
        "xea_diode ibea ibea 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xrefdiv vref vrefd 0 vdc_refdiv",
        f"vfb vfb 0 {BUFFER_VFB}",
        "esel sel 0 vddh 0 0",
        "eselb selb 0 vddh 0 1",
        "ebufen bufen 0 vddh 0 1",
        "ebufenb bufenb 0 vddh 0 0",
        "xmux vddh 0 vref vfb sel selb muxo vdc_testmux",
        "xbuf vddh 0 muxo atest bufen bufenb ibtb vdc_testbuf",
        "xtester atest 0 tester",
    ])
    lines = ["op", "let offset = v(atest) - v(vref)", "echo \"buffer_offset_vref = $&offset\"",
             "alter @esel[gain] = 1", "alter @eselb[gain] = 0", "op",
             "let offset = v(atest) - v(vfb)", "echo \"buffer_offset_vfb = $&offset\""]
    text = vdcsim.deck(corner, "test mux and buffer offset", corner.netlist_at(TEMP_REF_C), TEMP_REF_C, body,
                       "\n".join(lines))
    names = ["buffer_offset_vref", "buffer_offset_vfb"]
    figures = vdcsim.run(corner, "buffer", text, names)
    return {name: figures[name][-1] for name in names}


def transistor_vout(corner, code, core_vref):
    """VOUT of the whole macro at the corner's supply, no load, at each comparison temperature."""
    values = {}
    ratio = vdcsim.divider_ratio(corner.netlist)
    for temp_c in COMPARE_TEMPS_C:
        lines = [vdcsim.checked_op("macro_vout", ratio), "echo \"macro_vref = $&v(xdut.vref)\""]
        text = vdcsim.deck(corner, f"macro VOUT at {temp_c:g} C", corner.netlist_at(temp_c), temp_c,
                           vdcsim.macro(f"{corner.vdd}", code), "\n".join(lines))
        figures = vdcsim.run(corner, name_at("macro", temp_c), text, ["macro_vout", "macro_vref"])
        vdcsim.check_ratios(figures, "macro_vout", ratio)
        vref = figures["macro_vref"][-1]
        if abs(vref - core_vref[temp_c]) > VREF_AGREEMENT_V:
            raise vdcsim.BenchError(f"macro at {temp_c:g} C: VREF {vref:.4f} V against {core_vref[temp_c]:.4f} V "
                                    f"from the core run, a false operating point")
        values[temp_c] = figures["macro_vout"][-1]
    return values


def name_at(stem, temp_c):
    return f"{stem}_{temp_c:g}C".replace("-", "m")


# parameters

def fit_params(core, divider, loop, dropout, sink, buffer):
    params = {}
    vref_fit = fit_temperature([(temp, vref) for temp, vref, _ in core])
    params["vref_27"], params["vref_tc1"], params["vref_tc2"] = vref_fit
    params.update(divider)
    loop_params, _ = fit_loop(loop)
    params.update(loop_params)
    params["ron"] = max(ron for _, ron in dropout)
    params["sink_27"], params["sink_tc1"] = fit_temperature(sink, order=1)
    params.update(buffer)
    return params


def main():
    try:
        corner = vdcsim.Corner()
        core = core_run(corner)
        core_vref = {temp: vref for temp, vref, _ in core}
        divider = divider_run(corner, core_vref[TEMP_REF_C])
        loop = loop_run(corner, core_vref)
        dropout = dropout_run(corner)
        sink = sink_run(corner)
        buffer = buffer_run(corner)
        params = fit_params(core, divider, loop, dropout, sink, buffer)

        code, table = vout_trim.trim_search(corner)
        transistors = transistor_vout(corner, code, core_vref)

        params_path = corner.folder / "vdc_params.txt"
        write_params(params_path, params)
        binary = compile_model(corner.folder)
        trim_points = [(LINE_VDD, TEMP_REF_C, 0.0, model_code, 1, 0, 0, 0) for model_code in vdcsim.TRIM_CODES]
        compare_points = [(corner.vdd, temp, 0.0, code, 1, 0, 0, 0) for temp in COMPARE_TEMPS_C]
        first = run_model(binary, params_path, trim_points + compare_points, "model_trim")
        model_table = {model_code: first[model_code]["vout"] for model_code in vdcsim.TRIM_CODES}
        model_code = vdcsim.choose_trim(model_table)
        model = {temp: result["vout"] for temp, result in zip(COMPARE_TEMPS_C, first[len(trim_points):])}
        error_mv = largest_error_mv(model, transistors)

        grid_points = [(vdd, temp, load, model_code, 1, 0, 0, 0)
                       for vdd in GRID_SUPPLIES for temp in GRID_TEMPS_C for load in GRID_LOADS_A]
        grid = run_model(binary, params_path, grid_points, "model_grid")
        low, high = grid_extremes([result["vout"] for result in grid])
    except (vdcsim.BenchError, vdcsim.xhigh_repair.RepairError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name in PARAM_NAMES:
        print(f"# {name} {params[name]:.6e}")
    vref_fit = [params["vref_27"], params["vref_tc1"], params["vref_tc2"]]
    for temp, vref, vrefd in core:
        print(f"# core {temp:g} C: VREF {vref:.5f} V (fit {polynomial(vref_fit, temp):.5f}), VREFD {vrefd:.5f} V")
    print(f"# transistor trim code {code} ({table[code]:.5f} V), model trim code {model_code} ({model_table[model_code]:.5f} V)")
    for temp in COMPARE_TEMPS_C:
        print(f"# {temp:g} C, {corner.vdd:g} V, no load: model {model[temp]:.5f} V, transistors {transistors[temp]:.5f} V, "
              f"{(model[temp] - transistors[temp]) * 1e3:+.2f} mV")
    print(f"vout_err_mv = {error_mv:.3f}")
    print(f"grid_vout = {low:.5f}")
    print(f"grid_vout = {high:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
