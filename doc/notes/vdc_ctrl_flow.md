# vdc_ctrl through the stock flow

The test-mode controller (rtl/vdc_ctrl.sv) is placed and routed by the PDK's stock OpenROAD-flow-scripts on sky130hd. flow/run.sh runs the flow's `finish` target with flow/config.mk and flow/vdc_ctrl.sdc, from synthesis (Yosys with the slang frontend) to the final GDS, in a work folder given as its argument (build/flow by default). The `flow` bench (benches/flow.py) runs it inside its sign-off folder and prints the worst setup slack at the slow corner, the worst hold slack at the fast corner and the count of detailed-route DRC errors plus antenna violating nets.

Note that the flow synthesises the RTL itself, so the routed netlist is not the one that scripts/synth_ctrl.sh writes for the transistor-level benches. The flow's mapping has 8 dfrtp flops, one each of and2, ha, nand2 and inv, and three mux2, where synth_ctrl.sh gives xor2, nand3 and clkinv cells around the same 8 flops. The bench therefore checks that the routed block has the same ports and the same flip-flops as the netlist that signoff hands it, and fails otherwise.

## Floorplan

| Item | Value |
|---|---|
| Die | 45 by 45 um |
| Core | (5.52, 5.44) to (39.56, 38.08) um, 34.04 by 32.64 um, 12 rows |
| Cells | 8 flops, 7 logic cells, 3 clock buffers, 6 port buffers, 14 tap cells, then fill |
| Utilisation | 35 % (393 um2 of 1111 um2) |

The core is far larger than the cells need, because the stock power grid puts its met4 and met5 straps 27 um apart and needs a core of about 29 um a side. Its edges are on the unithd grid (0.46 by 2.72 um), so the flow does not snap them. The pins are placed by the flow's own pin placer on met2 and met3.

## Corners

The controller runs from VOUT (1.62 to 1.98 V), so both Liberty corners are taken at that supply. The flow times and repairs both in one session (CORNERS = slow fast).

| Corner | Liberty file | Why |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | slowest file at 1.60 V for setup. On the routed block it gave 46.863 ns on the worst input path against 47.291 ns with ss_100C_1v60. |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | fastest file, for hold |

Synthesis still maps with the platform's tt_025C_1v80 file, and one extraction rule set serves both corners. HOLD_SLACK_MARGIN is 0.1 ns. The flow found no setup or hold violation to repair at any step, so no hold buffers were added.

We did not set SKIP_CTS_REPAIR_TIMING or re-source the SDC after the clock tree. Signoff does not time this block, and the port delays are meant against TCK at the pin, as the tester sees it, which is what the flow's propagated clock gives.

## Constraints

| Port | Constraint | Reason |
|---|---|---|
| TCK | 100 ns clock (10 MHz) | highest rate in the port table |
| TDI | input delay of -2 to +2 ns from the falling edge of TCK | the tester changes TDI on the falling half of TCK, with 1 ns edges and some skew between its channels |
| TEST_EN | as TDI | a tester pin, so its release is timed for recovery and removal against TCK |
| EN | false path | only clears, and TEST_EN must stay low until 50 us after EN is up, so EN's release never meets a TCK edge |
| SEL, BUF_EN, SINK_EN | 10 fF load, output delay of 50 ns (max) and 0 ns (min) | each drives one thick-oxide gate of a vdc_ls and its wire, and the shifters and blocks behind them take microseconds |

Every input has a 1 ns transition. The 50 ohm source resistance of the tester adds about a picosecond on these pins, so it is not modelled. A 5 % derate (early 0.95, late 1.05) applies to every cell and net.

## Results

Tag: routed, the flow's own STA on its extracted parasitics. From `signoff sim signoff/vdc.toml flow --corner tt` on commit 25cf926:

| Figure | Value | Limit |
|---|---|---|
| setup_slack_ns (slow) | 46.863 ns | at least 0 |
| hold_slack_ns (fast) | 0.2186 ns | at least 0 |
| route_violations | 0 | at most 0 |

| Corner | Worst setup slack | Worst hold slack |
|---|---|---|
| slow | 46.863 ns (TDI to word[0]) | 0.7456 ns (shift[1] to shift[2]) |
| fast | 47.659 ns (TDI to word[0]) | 0.2186 ns (shift[1] to shift[2]) |

The setup slack is large because TDI arrives 52 ns after the rising edge at worst and the logic behind it is one mux. The worst register-to-register setup slack at slow is about 97 ns. The router had no DRC error after its first iteration, and no antenna violation was found.

The flow took 49 s on two threads (NUM_CORES = 2), and the whole `signoff sim` call took 49.5 s. Runs of the same configuration on 8 and on 2 threads gave the same slacks to 0.1 ps.

## How the bench reads the flow

The flow's 6_report.json holds the worst setup and hold slack over both corners only (finish__timing__setup__ws and finish__timing__hold__ws). 6_finish.rpt names the corner of the worst path in each path group, but not each corner's own worst, and `report_worst_slack -corner` fails on this OpenROAD with STA-0562. flow/corners.tcl therefore runs after the finish report (POST_FINAL_REPORT_TCL), in the same session with the extracted parasitics loaded, and writes reports/sky130hd/vdc_ctrl/base/6_corners.rpt with one line for each corner and check:

    slow setup 46.8630 word[0]$_DFFE_PN0P_/D

Setup includes recovery and hold includes removal, as in the flow's own metrics. The bench takes the slow setup line and the fast hold line, and checks that the worst of each check over the corners agrees with 6_report.json within 1 ps. The route violations are detailedroute__route__drc_errors plus detailedroute__antenna__violating__nets from 5_2_route.json. That file repeats a key each time the antenna check runs again after a repair, and the last occurrence is the final figure. A missing file or key, a value that is not a number, a flow that exits non-zero or a routed block that differs from the netlist makes the bench exit with status 1 and a message on stderr. tests/test_flow.py checks this on report excerpts in tests/cases/flow.

## Failures met

The first floorplan had a core of 5 to 35 um. The flow snapped its rows to 27.2 um of height, and the power grid stopped with PDN-0185 (27.2 um is too short for the met5 straps at a 13.6 um offset). The core was widened to 34.04 by 32.64 um.

The first `signoff sim` run measured nothing because build/vdc_ctrl.sp did not exist. `bash scripts/synth_ctrl.sh` (part of `make build`) writes it. The second run stopped with "the command of bench flow never read $SIGNOFF_NETLIST", because signoff expects a command bench to use the cell's netlist. The bench now compares the routed block's ports and flip-flops with that netlist, as described above.
