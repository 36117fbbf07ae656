# Real-number model

model/vdc_model.sv is a SystemVerilog model of the whole macro in real numbers. It gives VOUT, VREF, VFB and ATEST from the supply, the temperature, the SRAM load, the trim code and the three controller outputs, with no settling. Icarus 13 runs it with `iverilog -g2012`. The controller's testbench drives it, and the model bench (benches/model.py) holds it against the transistors at every corner.

## Ports

| Port | Direction | Type | Meaning |
|---|---|---|---|
| vddh | input | real | pad supply, V |
| temp_c | input | real | junction temperature, C |
| iload | input | real | SRAM load current, A |
| trim | input | logic [3:0] | TRIM3 to TRIM0 |
| en | input | logic | EN |
| sel | input | logic | SEL from the controller, 1 selects VFB |
| buf_en | input | logic | BUF_EN from the controller |
| sink_en | input | logic | SINK_EN from the controller, adds the test sink to the load |
| vout | output | real | V |
| vref | output | real | V |
| vfb | output | real | V, the tap that the trim code selects |
| atest | output | real | V, 0.0 while the buffer is off |

While EN is low every output is 0.0. An unknown EN or trim code also sets every output to 0.0, an unknown SINK_EN sets VOUT and VFB to 0.0, and an unknown SEL or BUF_EN sets ATEST to 0.0, so that a testbench check on them fails rather than passing on a made-up value.

## Equations

With dT = T - 27 C:

| Quantity | Equation | Parameters from |
|---|---|---|
| VREF | vref_27 + vref_tc1 dT + vref_tc2 dT^2 | core run: the core loaded by vdc_refdiv, the end of a 40 us start-up transient at -40, -20, 0, 27, 50, 75, 100 and 125 C, least-squares quadratic |
| VREFD | refdiv_ratio VREF | divider run: vdc_refdiv driven at the core's VREF of 27 C |
| load | iload + SINK_EN (sink_27 + sink_tc1 dT) | sink run: vdc_out with the pass device and the sense copy held off and VOUT held at 1.8 V, the current of the VOUT source with SINK high less that with SINK low, at -40, 27 and 125 C, straight line. Only the divider shares that source, and it cancels, so this is the sink's own current |
| VFB wanted by the loop | VREFD + offset_27 + offset_tc1 dT + offset_tc2 dT^2 + line_gain (VDDH - 4.0) + load_gain load | loop run: core, vdc_refdiv, vdc_ea and vdc_out at code 8, VFB - VREFD at 3.0, 4.0 and 5.5 V without load and at 1 and 5 mA at 4.0 V, at -40, 27 and 125 C |
| VOUT | the lower of VFB wanted / tap_ratio[trim] and VDDH - load ron | divider run for the 16 tap ratios, dropout run for ron |
| VFB | VOUT tap_ratio[trim] | |
| ATEST | VREF + buffer_offset_vref, or VFB + buffer_offset_vfb when SEL is 1, at most VDDH | buffer run: core for the bias, vdc_testmux and vdc_testbuf into the tester's 1 MOhm and 50 pF, VFB input held at 1.45 V, 27 C |

The loop fit gives each temperature its own offset and shares one line gain and one load gain between them, and the three offsets are then fitted by a quadratic. The tap ratios are VFB/VOUT of vdc_out with its pass device off and VOUT held at 1.8 V, one operating point per code. The dropout run holds the loop's VREFD input at 2.4 V with code 15, which asks for more than 3.0 V at VOUT, so the amplifier drives PG as low as it can. ron is (VDDH - VOUT)/5 mA at 3.0 V, and the model takes the largest of the three temperatures (at every corner that was 125 C).

Each block run is a deck of its own through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the bench's corner, with each res_xhigh_po restamped for the deck's temperature. None of them includes the whole macro, and none of the parameters is taken from the comparison below. The loop runs are operating points, so they are checked against the core run: a loop point whose VREF differs from the core run's by more than 10 mV stops the bench as a false operating point.

A parameter file has one "name value" line for each of the 30 parameters (the 14 above, then tap_ratio_0 to tap_ratio_15), and '#' starts a comment. With +vdc_params=FILE the model reads it at time 0, and a missing file, an unknown name, a name given twice, a missing name or a value that is not a plain number stops the run with $fatal. Without the plusarg the model uses its built-in tt parameters, which are the ones that the bench fitted in its tt run in the CI run of commit 93b4629 (the same values as in the CI run of commit a482120).

## The model bench

The bench fits the parameters, writes them to vdc_params.txt in its run folder and compiles the model with a small driver (benches/model_tb.sv), which reads one input point per line and prints one result line per point. It then compares the model with the whole macro:

1. The tester's trim search on transistors, as vout_trim does it (27 C, 4.0 V, no load, all 16 codes).
2. Transistor VOUT of the whole macro at that code, the corner's supply and no load at the eight core temperatures, one operating point each. Here too the macro's VREF must lie within 10 mV of the core run's.
3. Model VOUT at the same points. vout_err_mv is the largest difference.
4. The model's own trim at 27 C, 4.0 V and no load, and then the grid at that code: 3.0 to 5.5 V in 0.25 V steps, -40 to 125 C in 5 C steps and 0 to 5 mA in 0.5 mA steps (4114 points). The lowest and the highest VOUT are both printed as grid_vout, which the project row model_grid holds to 1.62 to 1.98 V.

A failed ngspice run, a missing figure, an Icarus error or a short or garbled result stops the bench with a message on stderr and a non-zero exit. The fitted parameters and the comparison at each temperature are printed as '#' lines.

## Results

The model bench of the CI run of commit 93b4629 (`.ci/run` on a clean clone; tag model; the core runs simulate the extracted core and the other runs the schematics, and the transistor comparison simulates the macro with the extracted core), with the res_xhigh_po repair at the kit card's body coefficient and M13 at 1.15/5.7 um.

| Corner | Transistor code | Model code | vout_err_mv | Worst at | grid_vout | Run time |
|---|---|---|---|---|---|---|
| tt | 9 | 9 | 0.722 | 0 C | 1.7856 to 1.8252 V | 155 s |
| slow | 9 | 9 | 0.560 | -40 C | 1.7966 to 1.8518 V | 151 s |
| fast | 10 | 10 | 1.336 | 125 C | 1.8092 to 1.8336 V | 168 s |

The built-in parameters are the ones that this tt run fitted; they were first taken from the tt run of the CI run of commit a482120, which fitted the same values. The run times are wall-clock times of one run with seven other benches running beside it, and the bench has 18 minutes in the configuration.

At tt the comparison reads:

| Temperature | Model | Transistors | Difference |
|---|---|---|---|
| -40 C | 1.82456 V | 1.82417 V | +0.39 mV |
| -20 C | 1.81335 V | 1.81273 V | +0.62 mV |
| 0 C | 1.80424 V | 1.80352 V | +0.72 mV |
| 27 C | 1.79527 V | 1.79456 V | +0.71 mV |
| 50 C | 1.79064 V | 1.79000 V | +0.64 mV |
| 75 C | 1.78875 V | 1.78816 V | +0.59 mV |
| 100 C | 1.79013 V | 1.78955 V | +0.58 mV |
| 125 C | 1.79480 V | 1.79447 V | +0.33 mV |

The largest error, -1.34 mV at fast and 125 C, is a tenth of the row's 15 mV. On commit 148499d, with the former coefficient, the quadratic missed the core's VREF by at most 0.77 mV at tt, 0.94 mV at slow and 0.64 mV at fast; that split of the error was not made again.

## Planted fault

tests/cases/faults/refdiv_lower_leg_short.patch gives the lower leg of vdc_refdiv (xrlower) the upper leg's length, 7 units instead of 13. It is a copy slip between two hand-typed lengths. VREFD falls from 0.65 to 0.50 of VREF, and even code 15 then leaves VOUT near 1.5 V, so the row model_grid misses. The [[fault]] entry rebuilds the per-corner divider netlists with `make build`.

We checked it by hand in a scratch copy of the tree at commit 148499d, with the patch applied and `make build` run, by `signoff sim signoff/vdc.toml model` at each corner:

| Corner | VREFD/VREF | Codes (transistors, model) | vout_err_mv | grid_vout | model_grid |
|---|---|---|---|---|---|
| tt | 0.500 | 15, 15 | 1.596 | 1.5032 to 1.5346 V | missed |
| slow | 0.500 | 15, 15 | 1.209 | 1.5202 to 1.5566 V | missed |
| fast | 0.500 | 15, 15 | 3.044 | 1.4908 to 1.5353 V | missed |

The model still agrees with the transistors under the fault, because the divider run sees the same slip as the macro. That is what we want of the model, and the grid row is the one that catches it.

In the CI run of commit 93b4629 this fault was not caught. The operating points of the bench were then solved again while VREFD/VREF was more than 0.005 off a fixed 0.65 (doc/notes/false_operating_points.md), so under the fault the loop run stopped with "VREFD/VREF is 0.5002 after 4 operating points, not a state of the circuit" at every corner, and signoff counted an error, not a miss of model_grid. The check now takes the ratio from the legs of the netlist that is simulated (vdcsim.divider_ratio), 0.650 for the product and 0.500 under the fault.

## Tests

tests/test_model.py runs without ngspice: the temperature fit on a synthetic VREF bowl and on a straight line with a falling slope, the loop fit on synthetic offsets, line and load, the largest error and the grid's extremes in both orders and both signs, a parameter file with a missing or non-finite value, driver output that is short, out of order, garbled or not finite, and a loop run with a missing value or a false VREF (ngspice replaced by canned figures). One Icarus compile then serves a run of the model on tests/cases/model/known.params with known VOUT, VREF, VFB, ATEST, sink, dropout and EN-low values, and three runs that must stop on a garbled value, a missing name and an absent file.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| `sorry: unpacked array parameters are not supported yet` from iverilog | Icarus 13 has no unpacked array localparam, which held the parameter names | named real variables, with a function that maps an index to a name |
| `Method getc is not a string method` | Icarus 13 has no string getc() | string indexing (text[i]) |
| `Function arguments must be input ports` | Icarus 13 rejects a function output argument | the number check returns a bit and the value comes from atoreal() |
| outputs at 0.0 after the inputs changed | the first cut used `always @*` (not run at time 0) and then `always_comb` (which warned on every real and left the outputs stale when BUF_EN changed) | continuous assignments, one per equation |
| `RHS "on - off" invalid` in the sink run | each `op` makes a new plot, and a vector made by `let` after the first one is not seen after the second | both currents are printed and the bench subtracts them |
