# ISSEL-VDC

ISSEL-VDC is a hard-macro voltage-down converter for SKY130. It takes a 3.0 to 5.5 V pad supply and makes the 1.8 V rail (1.62 to 1.98 V) of an SRAM, for 0 to 5 mA with 200 pF of outside decoupling. The reference has no bandgap and no bipolar device: a cascoded beta-multiplier sets a current that rises with temperature, and that current through a long NMOS stacked on a wide one gives VREF = 2VT plus an overdrive. A production tester reaches the macro through a serial test mode that can switch on a 1 mA sink and bring VREF or the feedback voltage out on ATEST.

Every block is a hand-written SPICE subcircuit on the PDK's g5v0d10v5 devices and passives (ip/), and the test-mode controller is SystemVerilog synthesised to sky130_fd_sc_hd cells (rtl/). The reference core (vdc_core) is drawn in Magic by layout/vdc_core.tcl and passes DRC and LVS, and the whole-macro benches simulate its extracted netlist. The other blocks are simulated from their schematics, so the figures below are tagged extracted for the core and schematic for the rest.

The datasheet for a chip team that integrates the macro is doc/datasheet.md: pins, operating conditions, electrical characteristics, the trim and tester procedures, load steps, noise and the main curves.

```
EN, TRIM[3:0] --> vdc_inbuf --+-- enables ------------------------------+
                              |                                          | tap select
VDDH --> vdc_core --VREF--> vdc_refdiv --VREFD--> vdc_ea --PG--> vdc_out --> VOUT
             | IBEA, IBTB                  ^  VFB  (Cc from VOUT)    |  divider, 1 mA sink
             +-----------------------------+-------------------------+
VREF, VFB --> vdc_testmux --> vdc_testbuf --> ATEST
TEST_EN, TCK, TDI --> vdc_ctrl (1.8 V, powered from VOUT) --> 3 x vdc_ls --> SEL, BUF_EN, SINK_EN
```

## Results

The table is from `.ci/run` on a clean clone of commit 93b4629 (2026-12-27). The latest run, `.ci/run` on a clean clone of commit 63737f9 (2026-12-27, empty HOME), exited 0 in 3901 s on 8 cores: `signoff run signoff/vdc_core.toml` ended SIGNOFF PASS, and `signoff run signoff/vdc.toml` ended SIGNOFF OPEN, with 57 of the 60 rows met, the three others listed in signoff/pending and all three planted faults caught. scripts/results_table.py writes the same table from both runs, and the function, model, trim_open and drift benches printed the same figures in both, so the figures quoted below from the run of commit 93b4629 are those of the latest run too. The run of commit 93b4629 itself ended SIGNOFF FAIL on the faults check: under the planted divider fault the model bench stopped with an error where row model_grid had to miss, because its check of the divider ratio took the product's 0.65 as given (doc/notes/vdc_model.md, "Planted fault"). Commit 37ac4a2 reads that ratio from the divider's legs, and the commits after it change comments, documents and the rows' descriptions only. The whole-macro benches simulate the drawn core's extracted netlist and every other block's schematic, so a transistor figure "on the schematic" carries the extracted core inside it. signoff prints the same words for the command benches that run no transistors: model_agreement and model_grid come from the real-number model against the transistors (tag model), logic_bench and logic_reset from the RTL and the synthesised gates in Icarus, and flow_* from the controller routed by the stock OpenROAD flow, timed by its own STA at its slow and fast corners. The rows named `ref_drift` and `sheet_*` run on the per-corner netlists with the res_xhigh_po repair, and signoff prints them as plain "met". Each figure is the worst over the corners (tt, slow at 3.0 V and -40 C, fast at 5.5 V and 125 C), the supplies, loads and mismatch samples that the row names. The table was written by scripts/results_table.py from that run's build/signoff/vdc/spec/table.md, and the datasheet (doc/datasheet.md) has the same rows with their conditions and tags.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| vout_window | at least 1.62, at most 1.98 V | 1.8533 V | slow | met on the schematic |
| vout_window_mismatch | at least 1.62, at most 1.98 V | 1.8543 V | tt sample 13 | met on the schematic |
| ref_drift | at most 250 ppm/C | 174.9 ppm/C | slow | met |
| line_reg | at most 15 mV | 5.413 mV | fast iload=0.001 | met on the schematic |
| loop_pm | at least 45 deg | 73.827 deg | fast iload=0 | met on the schematic |
| startup | at most 50 us | 38.236 us | slow iload=0 vdd=3.0 | met on the schematic |
| iq | at most 60 uA | 53.269 uA | tt iload=0 temp=27 vdd=5.0 | met on the schematic |
| atest_vref | at most 10 mV | 0.822 mV | fast | met on the schematic |
| ref_drift_typical_supply | at most 120 ppm/C | 176.84 ppm/C | slow vdd=5.0 | missed (stretch) |
| psrr_100k | at least 20 dB | 0.19154 dB | slow iload=0 | missed on the schematic (stretch) |
| function_typical | at least 1.62, at most 1.98 V | 1.7942 V | tt | met on the schematic |
| function | at least 1.62, at most 1.98 V | 1.8495 V | slow | met on the schematic |
| atest_pm | at least 45 deg | 66.288 deg | fast | met on the schematic |
| model_agreement | at most 15 mV | 1.336 mV | fast | met on the schematic |
| logic_bench | at most 0 | 0 | tt | met on the schematic |
| logic_reset | at most 0 | 0 | tt | met on the schematic |
| flow_setup | at least 0 ns | 46.863 ns | tt | met on the schematic |
| flow_hold | at least 0 ns | 0.2186 ns | tt | met on the schematic |
| flow_route | at most 0 | 0 | tt | met on the schematic |
| sheet_tt | at least 1974, at most 2014 ohm/sq | 1994.1 ohm/sq | tt | met |
| sheet_slow | at least 2520, at most 2572 ohm/sq | 2546 ohm/sq | slow | met |
| sheet_fast | at least 1481, at most 1511 ohm/sq | 1495.2 ohm/sq | fast | met |
| startup_peak | at most 1.98 V | 1.8225 V | slow iload=0 vdd=5.5 | met on the schematic |
| startup_final | at least 1.62, at most 1.98 V | 1.7624 V | tt iload=0.005 vdd=3.0 | met on the schematic |
| enable_peak | at most 1.98 V | 1.8225 V | slow vdd=5.5 | met on the schematic |
| load_release | at most 1.98 V | 1.9463 V | slow | met on the schematic |
| load_apply | at least 1.62 V | 1.654 V | fast | met on the schematic |
| modes_no_enable | at most 0 | 0 | tt | met on the schematic |
| modes_word_taken | at most 0 | 0 | tt | met on the schematic |
| ota_headroom | at least 0.5 V | 0.5911 V | slow iload=0.005 | met on the schematic |
| atest_vref_mismatch | at most 10 mV | 2.628 mV | tt sample 3 | met on the schematic |
| function_sink | at least 0.85, at most 1.15 mA | 1.095 mA | fast | met on the schematic |
| function_test_mode | at most 0 | 0 | tt | met on the schematic |
| trim_open_bits | at most 0 | 0 | tt | met on the schematic |
| trim_open_vout | at least 1.62, at most 1.98 V | 1.7647 V | tt | met on the schematic |
| trim_open_current | at most 1 uA | 0 uA | tt | met on the schematic |
| trim_low_pins | at most 1 uA | 0.045137 uA | fast | met on the schematic |
| trim_high_pins | at most 1 uA | 0.18241 uA | fast | met on the schematic |
| second_state_exit | at least 1.62, at most 1.98 V | 1.7627 V | tt vdd=3.0 | met on the schematic |
| enable_vref_peak | at most 5 % | 0.0032678 % | fast vdd=5.5 | met on the schematic |
| op_vs_tran | at most 2 mV | 0.0017 mV | slow | met on the schematic |
| line_reg_mismatch | at most 15 mV | 4.683 mV | tt iload=0.001 sample 13 | met on the schematic |
| en_fall_vout | at least 1.62 V | 1.721 V | tt vdd=5.5 | met on the schematic |
| en_fall_shunt | at most 10 uA | 0.053684 uA | fast vdd=3.0 | met on the schematic |
| en_fall_junction | at most 0.3 V | 1.0829 V | slow vdd=5.5 | missed on the schematic |
| en_fall_peak | at most 1.98 V | 1.8394 V | slow vdd=3.0 | met on the schematic |
| en_fall_lift | at most 20 mV | 8.424 mV | fast vdd=5.5 | met on the schematic |
| en_restart_vout | at least 1.62 V | 1.7246 V | fast vdd=3.0 | met on the schematic |
| en_restart_peak | at most 1.98 V | 1.8402 V | slow vdd=3.0 | met on the schematic |
| en_restart_shunt | at most 10 uA | 0.33271 uA | fast vdd=3.0 | met on the schematic |
| load_apply_hot | at least 1.62 V | 1.6314 V | fast vdd=3.0 | met on the schematic |
| load_apply_peak | at most 1.98 V | 1.8195 V | slow | met on the schematic |
| model_grid | at least 1.62, at most 1.98 V | 1.8518 V | slow | met on the schematic |
| load_small_min | at least 1.62 V | 1.6821 V | fast | met on the schematic |
| load_small_max | at most 1.98 V | 1.9452 V | slow | met on the schematic |
| line_step_min | at least 1.62 V | 1.6628 V | fast iload=0 vdd=3.0 | met on the schematic |
| line_step_max | at most 1.98 V | 1.9714 V | slow iload=0 vdd=3.0 | met on the schematic |
| psrr_peak | at least 0 dB | -0.20877 dB | slow iload=0.005 | missed on the schematic |
| loop_pm_mid | at least 45 deg | 83.415 deg | fast iload=5e-05 | met on the schematic |
| load_apply_margin | at least 1.64 V | 1.6314 V | fast vdd=3.0 | missed on the schematic |
| load_peak_margin | at most 1.96 V | 1.832 V | slow vdd=5.5 | met on the schematic |
| load_release_margin | at most 1.96 V | 1.9463 V | slow vdd=3.0 | met on the schematic |

Every supply-step, small-load and phase-margin row is met at every corner, and so is every load-step row but load_apply_margin and every EN row but en_fall_junction. The missed rows are listed in signoff/pending with their reasons, together with the two stretch rows. load_apply_margin is the 20 mV margin that the load-step design aims at inside the window; the dip at fast and 3.0 V, 1.6314 V, is 11.4 mV inside the window and 8.6 mV short of the row's 1.64 V, and the dip at tt and 3.0 V, 1.6465 V, meets it. psrr_peak is VDDH ripple passed to VOUT amplified by up to 0.21 dB at 5 mA above 300 kHz. en_fall_junction is the reference divider's upper clamp, a p+ junction that is forward-biased for a moment when EN falls. line_reg_mismatch is met in all 20 samples (1.84 to 4.68 mV) since the line bench ramps the supply in a transient from rest in place of its DC sweep, which had landed on false states of the resistor model in two samples (doc/notes/dc_convergence.md). The reworked loop is described in doc/notes/vdc_ea.md and the restart in doc/notes/en_restart.md.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDH | supply | 3.0 to 5.5 V | pad supply of every analog block |
| VSS | ground | 0 V | ground and substrate |
| EN | input | VDDH logic, VIL 0.3 VDDH, VIH 0.7 VDDH | high enables the converter, low turns it off and clears the controller. A weak pull-down (0.4 to 4.1 uA when driven high) turns an open pin off. |
| TRIM0 to TRIM3 | input | VDDH logic, static, VIL 0.3 VDDH, VIH 0.7 VDDH | feedback tap, found by the trim search and then tied or fused to VSS or VDDH. Open pins read code 8 (TRIM3 pulled up, TRIM2 to TRIM0 pulled down, tens of nA each, with keepers), so an unfused part starts near the middle of the range, inside the window. |
| TEST_EN | input | 1.8 V logic | high allows test mode, low clears the controller |
| TCK, TDI | input | 1.8 V logic | shift clock (rising edge, 10 MHz at most) and serial data |
| VOUT | output | 1.8 V | SRAM rail, 0 to 5 mA |
| ATEST | output | 0 to VDDH | VREF or VFB in test mode, high impedance otherwise |

TEST_EN must stay low while VDDH ramps, while EN is low, and until 50 us after both VDDH and EN are up. The controller runs from VOUT, so before then its flops may hold any state, and only TEST_EN low clears them.

When EN falls, the loop keeps regulating on its held reference and a local bias drawn from VOUT for a ride-through time of 8.6 to 19 us (hand runs, doc/notes/en_restart.md), so a short EN glitch leaves the SRAM supplied. After that the pass device, the bias and the overload paths are off, and VOUT is not discharged. It decays through the feedback divider (about 180 kOhm, so about 36 us on 200 pF at no load) and through the load. We chose this so that the SRAM is not dumped through a switch. An SRAM that must lose its contents on disable needs a discharge of its own. When EN rises after a longer low time, the loop restarts from the decayed VOUT and ramps it back with the reference. In the CI run of commit 93b4629 (schematic), a 300 ns EN low pulse kept VOUT between 1.7210 and 1.8394 V and a 3 us pulse above 1.7246 V. The 30 us pulse outlasts the ride-through, so it parks the converter and VOUT decays far below the window before the restart. VOUT stayed below 1.8402 V through both pulses and their restarts, and the overvoltage shunt stayed below 0.34 uA at every corner and at 3.0 and 5.5 V (rows en_fall_* and en_restart_*).

## Test mode

A word is four bits on TDI, taken on rising TCK edges, key bit first. The word only takes effect if its key bit is 1, and it takes effect on the fourth edge. Dropping TEST_EN clears the controller at once, so a partial word is lost.

| Bit | Order | Name | When 1 |
|---|---|---|---|
| 3 | first | key | the word is taken |
| 2 | second | SINK_EN | 1 mA sink on VOUT |
| 1 | third | BUF_EN | test buffer drives ATEST |
| 0 | last | SEL | VFB on ATEST (0 selects VREF) |

For example, the tester reads VREF with 1, 0, 1, 0, reads VFB with 1, 0, 1, 1, switches on the sink alone with 1, 1, 0, 0 and turns everything off with 1, 0, 0, 0. ATEST settles into the tester's 1 MOhm and 50 pF within about 12 us of the buffer being enabled. The block bench benches/block/test_testbuf_settle.sp (schematic) puts it within 1 mV of VREF 5.9 us after the enable at tt, and copies of it with the slow (3.0 V, -40 C) and fast (5.5 V, 125 C) models, netlists, supply and temperature gave 11.7 us and 2.7 us. Switching from VREF to VFB takes 7.5, 12.5 and 4.2 us at tt, slow and fast. These figures were first taken before the VFB switch's well moved to VDDH, and a rerun of the three copies on commit c19a3dd with the current test mux gave the same times.

## Reference core

The core is a cascoded beta-multiplier with K = 8 and its resistor R in res_xhigh_po, and a VREF branch that takes two mirror units (2 I_ref) through M13 (long) stacked on M8 (wide).

| Device | W/L (um) | Role |
|---|---|---|
| M1 | 8/2 | unit NMOS, near weak inversion |
| M2 | 8 x 8/2 | K device, 3 x 3 common centroid around M1 |
| R | res_xhigh_po_0p69, l = 25.5 | about 80 kOhm, one segment |
| M3, M4 | 16/1 | NMOS cascodes |
| M5, M6, M7, M14, M15 | 8/4 per unit | PMOS mirror (M7 two units for the VREF branch) |
| M9, M10, M11 | 8/1 per unit | PMOS cascodes |
| M13 | 1.15/5.7 | sets the overdrive, whose rise with temperature offsets the thresholds' fall |
| M8 | 40/2 | threshold device |

A hand calculation uses R = 80 kOhm. M1 and M2 run in moderate inversion, so the weak-inversion form I_ref = n U_T ln K / R with n = 1.4 gives 0.94 uA. With M13's threshold (1.08 V with body effect) and M8's (0.80 V), and M13's overdrive from the plan's equation, 2(1 - 1/sqrt K) sqrt(2/(beta1 beta13)) / R = 0.33 V (mobility taken from M13's gm at the operating point), VREF comes to 2.21 V.

| Corner | I_ref | VREF | VREFD |
|---|---|---|---|
| hand, 27 C | 0.94 uA | 2.21 V | 1.44 V |
| tt, 27 C, 5.0 V | 0.979 uA | 2.259 V | 1.469 V |

The tt row is from benches/block/core_op.sp (schematic, run on commit a482120). The figures over temperature follow the drawn core's layout below.

## Layout of the core

The core is drawn by layout/vdc_core.tcl, which `make layout` runs in Magic with the PDK's device generators. The rows hold the PMOS mirror and its cascodes interdigitated with dummies, the 3 x 3 common centroid of M1 and the eight M2 units inside a ring of 16 dummies, M13 beside M8, R between dummy strips, and the start-up group. Every device has its own tap ring. doc/notes/vdc_core_layout.md gives the floorplan and the failures met while drawing it, and `make png` draws the picture below from the GDS.

![vdc_core layout](doc/vdc_core_layout.png)

`signoff run signoff/vdc_core.toml` checks the drawn core on its own (DRC in KLayout and Magic, LVS in netgen against ip/vdc_core.sp, and the drift rows on signoff's own extraction). The build then stamps the extracted netlist for each corner (scripts/xhigh_repair.py), and the whole-macro configuration simulates that netlist in place of the schematic. ngspice drops the temperature coefficient of the res_xhigh_po body, so the stamp scales each body's length by 1 + tc1 (T - 25) + tc2 (T - 25)^2 with the kit card's body coefficient, tc1 = -1.47e-3 /K and tc2 = 2.7e-6 /K^2 about 25 C, at every corner, and the drift bench does the same at each of its temperatures. Every figure below uses that coefficient.

In the CI run of commit 93b4629, `signoff run signoff/vdc_core.toml` ended SIGNOFF PASS: no DRC error in KLayout or Magic, 50 devices and 7 ports match in LVS, 818 fF of extracted wiring capacitance on a cell of 32,927 um2, and the planted layout fault caught by LVS. Its drift bench gave these figures on the extracted core, with the divider from its schematic, each res_xhigh_po restamped at every temperature, at both ends of the supply (tag extracted; rows ref_drift_extracted and ref_drift_supply_ends).

| Corner | VDDH | I_ref at 27 C | VREF at 27 C | VREF, -40 to 125 C | Drift |
|---|---|---|---|---|---|
| tt | 3.0 V | 0.980 uA | 2.2589 V | 2.2504 to 2.2960 V | 122.3 ppm/C |
| tt | 5.5 V | 0.984 uA | 2.2600 V | 2.2514 to 2.2976 V | 124.0 ppm/C |
| ss, resistors and capacitors high, -40 C corner | 3.0 V | 0.845 uA | 2.2847 V | 2.2649 to 2.3308 V | 174.9 ppm/C |
| ss, resistors and capacitors high, -40 C corner | 5.5 V | 0.850 uA | 2.2860 V | 2.2659 to 2.3328 V | 177.4 ppm/C |
| ff, resistors and capacitors low, 125 C corner | 3.0 V | 1.165 uA | 2.2424 V | 2.2415 to 2.2670 V | 68.8 ppm/C |
| ff, resistors and capacitors low, 125 C corner | 5.5 V | 1.169 uA | 2.2435 V | 2.2425 to 2.2684 V | 69.9 ppm/C |

The whole-macro rows run the same bench on the same extracted netlist: ref_drift at each corner's own supply (123.6 ppm/C at tt and 5.0 V, 174.9 at slow and 3.0 V, 69.9 at fast and 5.5 V), and the stretch row ref_drift_typical_supply at 5.0 V (123.6, 176.8 and 69.7 ppm/C). VREF is not equal at the two ends of the range: at 5.5 V it is highest at -40 C at every corner (2.2976, 2.3328 and 2.2684 V at tt, slow and fast) and lowest at 75 C at tt, at 100 to 125 C at slow and at 50 C at fast (2.2514, 2.2659 and 2.2425 V).

## Using it

The project needs ngspice 45, Yosys, Icarus Verilog, Magic, netgen, KLayout, Python 3 with pytest (and matplotlib for `make plots`), the SKY130 PDK under $PDK_ROOT, OpenROAD-flow-scripts under $FLOW_HOME (for the controller's flow), and `signoff`, the project's sign-off tool, which judges the figures against the locked limits. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on the pending list (signoff/pending), which CI prints on every run.

| Command | What it does |
|---|---|
| `make function` | builds the controller netlist, draws and extracts the core and writes the per-corner netlists, then runs the main job: the whole macro at the typical corner (trim search, power-up, load changes, test mode) |
| `make check` | builds, runs the unit tests, then `signoff run` on signoff/vdc_core.toml (the drawn core) and signoff/vdc.toml (the whole macro) over every row and corner |
| `make crossings` | runs each block's short benches once at five crossings of the ranges, outside CI (doc/notes/crossings.md) |
| `make layout`, `make png` | draws the core into build/layout, and redraws doc/vdc_core_layout.png |
| `make sweeps` | runs the sweeps that are too long for CI (load edges and decoupling, slow supply ramps, 5 C temperature steps, output noise) into build/sweeps, outside CI (doc/sweeps.md) |
| `make plots` | draws the datasheet's curves into doc/datasheet from a sign-off run (RUN, by default build/signoff/vdc) and the sweeps |

`.ci/run` installs from Debian's packages whatever tool is missing, names what only the machine image provides, and then calls `make check`. The run of commit 63737f9 took 3901 s on 8 cores, the whole-macro rows 3358 s of it and its planted faults 495 s; the run of commit 542af57, with the same benches and circuits, took 1509 s, 1292 s and 190 s. Why the later run took longer was not looked into. The run of commit b690837 did not finish within CI's 7200 s, and three changes brought the time down: ngspice's KLU solver, time steps of 5 ns for the load steps and 10 ns for the supply steps, each within 1 mV of half the step (doc/notes/dynamic_benches.md), and the line bench as a 20 ms supply ramp in one transient in place of a DC sweep that needed gmin stepping at each of its 51 points (doc/notes/dc_convergence.md). `make models` writes the model headers that the block benches in benches/block include.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip | one SPICE subcircuit per block, and the top cell vdc.sp |
| rtl | the test-mode controller |
| flow | the controller through the stock OpenROAD flow: run.sh, config.mk, the SDC and a per-corner slack report (doc/notes/vdc_ctrl_flow.md) |
| model | the real-number SystemVerilog model of the macro (doc/notes/vdc_model.md) |
| layout | the Magic script that draws the core |
| benches | top-level benches, one per figure, and the Python that writes the command benches |
| benches/block | block benches, run by hand from their folder |
| benches/logic | the controller's testbench around the model and its reset test (doc/notes/vdc_ctrl_bench.md) |
| benches/sweeps | sweeps longer than CI allows, for the datasheet (doc/sweeps.md) |
| benches/crossings | the configuration of the range crossings |
| scripts | controller synthesis, res_xhigh_po length repair, the divider generator, model headers, the layout picture, the results tables of the README and the datasheet, the datasheet's curves |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | the datasheet, the design review, the sweeps' results and the design notes of each block |
| tests | unit tests of the scripts that compute figures, their inputs in tests/cases, and the planted faults in tests/cases/faults |
