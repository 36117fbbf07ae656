#!/usr/bin/env python3
"""The whole macro at one corner: tester's trim, power-up, slow load changes and test mode."""

import sys

import vdcsim
import vout_trim

US = 1e-6
LOAD_A = 0.005

# test-mode words, key bit first: (start in us, bits, expected SEL, BUFEN, SINK, check window in us)
# Each word gets 25 us, which covers ATEST settling into the tester and VOUT recovering from the sink.
WORDS = (
    (141.0, (1, 0, 1, 0), (0, 1, 0), (166.0, 168.0)),
    (168.0, (1, 0, 1, 1), (1, 1, 0), (193.0, 195.0)),
    (195.0, (1, 1, 0, 0), (0, 0, 1), (220.0, 222.0)),
    (222.0, (1, 0, 0, 0), (0, 0, 0), (247.0, 249.0)),
)
TEST_ON_US, TEST_OFF_US, STOP_US = 140.0, 249.5, 250.0
QUIET = {"powerup": (55.0, 60.0), "loaded": (95.0, 100.0), "unloaded": (135.0, 140.0)}


def stimulus(corner):
    tck, tdi = [(0.0, 0.0)], [(0.0, 0.0)]
    for start, bits, _, _ in WORDS:
        word_tck, word_tdi = vdcsim.shift_word(bits, start * US, vio=corner.vio)
        tck += word_tck[1:]
        tdi += word_tdi[1:] + [(word_tdi[-1][0] + 150e-9, word_tdi[-1][1]), (word_tdi[-1][0] + 151e-9, 0.0)]
    test_en = [(0.0, 0.0), (TEST_ON_US * US, 0.0), (TEST_ON_US * US + 1e-9, corner.vio),
               (TEST_OFF_US * US, corner.vio), (TEST_OFF_US * US + 1e-9, 0.0)]
    load = [(0.0, 0.0), (60 * US, 0.0), (80 * US, LOAD_A), (100 * US, LOAD_A), (120 * US, 0.0)]
    supply = [(0.0, 0.0), (10 * US, corner.vdd)]
    return vdcsim.pwl(supply), vdcsim.pwl(test_en), vdcsim.pwl(tck), vdcsim.pwl(tdi), vdcsim.pwl(load)


SINK_SWITCH = "@m.xdut.xout.xsink_sw.msky130_fd_pr__nfet_g5v0d10v5[id]"


def control(corner):
    half = corner.vdd / 2
    lines = [f"save all {SINK_SWITCH}", f"tran 20n {STOP_US}u 0 50n uic"]
    for name, (start, stop) in QUIET.items():
        lines += [f"meas tran vout_{name} avg v(vout) from={start}u to={stop}u",
                  f"echo \"vout = $&vout_{name}\""]
    lines.append(f"meas tran idd_rest avg i(vsup) from={QUIET['unloaded'][0]}u to={QUIET['unloaded'][1]}u")
    lines.append("let errors = 0")
    for index, (_, _, expected, (start, stop)) in enumerate(WORDS):
        lines += [f"meas tran vout_word{index} avg v(vout) from={start}u to={stop}u",
                  f"echo \"vout = $&vout_word{index}\""]
        for node, level in zip(("sel", "bufen", "sink"), expected):
            lines += [f"meas tran {node}{index} find v(xdut.{node}) at={stop}u",
                      f"let errors = errors + (({node}{index} gt {half}) ne {level})"]
    lines += [
        f"meas tran atest0 avg v(atest) from={WORDS[0][3][0]}u to={WORDS[0][3][1]}u",
        f"meas tran vref0 avg v(xdut.vref) from={WORDS[0][3][0]}u to={WORDS[0][3][1]}u",
        "let atest_err = abs(atest0 - vref0) * 1000",
        "echo \"atest_err_mv = $&atest_err\"",
        f"meas tran atest1 avg v(atest) from={WORDS[1][3][0]}u to={WORDS[1][3][1]}u",
        f"meas tran vfb1 avg v(xdut.vfb) from={WORDS[1][3][0]}u to={WORDS[1][3][1]}u",
        "let atest_vfb_err = abs(atest1 - vfb1) * 1000",
        "echo \"atest_vfb_err_mv = $&atest_vfb_err\"",
        # the row reads the switch itself, the tester the VDDH current with the sink on less off
        f"let switch_current = {SINK_SWITCH}",
        f"meas tran isink avg switch_current from={WORDS[2][3][0]}u to={WORDS[2][3][1]}u",
        "let sink = isink * 1000",
        "echo \"sink_ma = $&sink\"",
        f"meas tran idd_sink avg i(vsup) from={WORDS[2][3][0]}u to={WORDS[2][3][1]}u",
        "let sink_supply = (idd_rest - idd_sink) * 1000",
        "let sink_ratio = sink_supply / sink",
        "echo \"sink_supply_ma = $&sink_supply\"",
        "echo \"sink_ratio = $&sink_ratio\"",
        "echo \"test_errors = $&errors\"",
    ]
    return "\n".join(lines)


def main():
    try:
        corner = vdcsim.Corner()
        code, table = vout_trim.trim_search(corner)
        supply, test_en, tck, tdi, load = stimulus(corner)
        body = vdcsim.LOGIC_OPTIONS + "\n" + vdcsim.macro(supply, code, test_en=test_en, tck=tck, tdi=tdi, iload=load)
        text = vdcsim.deck(corner, "power-up, load changes and test mode", corner.netlist_at(corner.temp),
                           corner.temp, body, control(corner))
        figures = vdcsim.run(corner, "function", text,
                             ["vout", "atest_err_mv", "atest_vfb_err_mv", "sink_ma", "sink_supply_ma",
                              "sink_ratio", "test_errors"])
    except (vdcsim.BenchError, vdcsim.xhigh_repair.RepairError) as error:
        print(f"function: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    print(f"trim_vout = {table[code]:.5f}")
    for value in figures["vout"]:
        print(f"vout = {value:.5f}")
    for name in ("atest_err_mv", "atest_vfb_err_mv", "sink_ma", "sink_supply_ma", "sink_ratio", "test_errors"):
        print(f"{name} = {figures[name][-1]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
