# ISSEL-VDC voltage-down converter

ISSEL-VDC is a linear voltage-down converter for SKY130, delivered as a hard macro. It makes a 1.8 V rail (1.62 to 1.98 V) for an SRAM from a 3.0 to 5.5 V pad supply, for loads of 0 to 5 mA with 200 pF of decoupling outside the macro. The reference has no bandgap and no bipolar device. A cascoded beta-multiplier sets a current that rises with temperature, and that current through a long NMOS stacked on a wide one gives VREF = 2VT plus an overdrive, about 2.26 V. The falling thresholds and the rising overdrive cancel to first order. A folded-cascode error amplifier and a PMOS follower drive a PMOS pass device, and a 4-bit tap on the feedback divider trims VOUT once at test. A production tester reaches the macro through a serial test mode, which can bring VREF or the feedback voltage out on ATEST and switch on a 1 mA sink.

```
EN, TRIM[3:0] --> vdc_inbuf --+-- enables ------------------------------+
                              |                                          | tap select
VDDH --> vdc_core --VREF--> vdc_refdiv --VREFD--> vdc_ea --PG--> vdc_out --> VOUT
             | IBEA, IBTB                  ^  VFB  (Cc from VOUT)    |  divider, 1 mA sink
             +-----------------------------+-------------------------+
VREF, VFB --> vdc_testmux --> vdc_testbuf --> ATEST
TEST_EN, TCK, TDI --> vdc_ctrl (1.8 V, powered from VOUT) --> 3 x vdc_ls --> SEL, BUF_EN, SINK_EN
```

Every figure below says where it comes from. "Schematic, extracted core" is a transistor simulation of the whole macro in ngspice with the reference core from its drawn and extracted layout and every other block from its schematic. "Extracted" is the core alone from its layout. "Model" is the real-number SystemVerilog model (model/vdc_model.sv), whose parameters are fitted at each corner from block simulations. Corners are tt (5.0 V, 27 C), slow (ss, resistors and capacitors high, 3.0 V, -40 C) and fast (ff, resistors and capacitors low, 5.5 V, 125 C).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDH | supply | 3.0 to 5.5 V | pad supply of every analog block |
| VSS | ground | 0 V | ground and substrate |
| EN | input | VDDH logic, VIL 0.3 VDDH, VIH 0.7 VDDH | high enables the converter. Low turns off the pass device, the bias and the overload paths, and clears the controller. A weak pull-down (0.4 to 4.1 uA when driven high) keeps an open pin off. |
| TRIM0 to TRIM3 | input | VDDH logic, static, VIL 0.3 VDDH, VIH 0.7 VDDH | feedback tap code, found at test and then tied or fused to VSS or VDDH. Open pins read code 8. TRIM3 has a weak pull-up and TRIM2 to TRIM0 weak pull-downs, each with a keeper. A pin tied against its pull draws 13 to 75 nA (trim procedure). |
| TEST_EN | input | 1.8 V logic | high allows test mode, low clears the controller |
| TCK | input | 1.8 V logic | shift clock, rising edge, 10 MHz at most |
| TDI | input | 1.8 V logic | serial data, sampled on the rising edge of TCK |
| VOUT | output | 1.8 V | SRAM rail, 0 to 5 mA, 200 pF to VSS outside the macro, the decoupling the loop is compensated for |
| ATEST | output | 0 to VDDH | VREF or VFB in test mode, high impedance otherwise |

The 1.8 V inputs feed the controller, which runs from VOUT. They were simulated with a source of 1.62 to 1.98 V through 50 ohm with 1 ns edges.

## Operating conditions

| Condition | Min | Max | Note |
|---|---|---|---|
| VDDH | 3.0 V | 5.5 V | static or ramped, see start-up |
| Junction temperature | -40 C | 125 C | |
| Load on VOUT | 0 mA | 5 mA | steady. Load changes are described under load steps. |
| Decoupling on VOUT | 200 pF | 200 pF | the value the loop is compensated for (more lowers its phase margin at light load, see load steps); MIM or better, close to the macro |
| ATEST load | | 1 MOhm with 50 pF | the tester's input |
| TCK rate | | 10 MHz | |

The macro was characterised inside these conditions only, and nothing is promised outside them. No run was made above 5.5 V, below 3.0 V in steady state, above 5 mA or with less than 200 pF. Every MOS device is a 5 V device (g5v0d10v5), so VDDH must never exceed 5.5 V in operation.

## Electrical characteristics

The table lists every row that sign-off judges, with its limit, the worst value over the corners, supplies, loads and mismatch samples that the row names, where that value was found, and its tag. It comes from `signoff run signoff/vdc.toml` in `.ci/run` on a clean clone of commit 63737f9 (2026-12-27, empty HOME), and was written by `python3 scripts/results_table.py --datasheet` from that run's table. That run exited 0, met every row that is not listed in signoff/pending, caught every planted fault and ended SIGNOFF OPEN. Its figures are those of the CI run of commit 93b4629, which the other sections quote: both runs give the same figures row for row, and the function, model, trim_open and drift benches printed the same figures in both. The run of commit 93b4629 ended SIGNOFF FAIL on its faults check alone, where a planted divider fault stopped a bench with an error instead of failing a row (README, Results). The status column is signoff's own wording, and the tag column says what each figure comes from. A row marked "missed" is unmet in that run and is listed with its reason in signoff/pending. Stretch rows are aims beyond the specification and gate nothing.

<!-- generated by scripts/results_table.py --datasheet, do not edit by hand -->
| Characteristic | Row | Limit | Worst | Where | Tag | Status |
|---|---|---|---|---|---|---|
| VOUT over 3.0 to 5.5 V, -40 to 125 C and 0 to 5 mA, trimmed at 27 C and 4.0 V (transistors) | vout_window | at least 1.62, at most 1.98 V | 1.8533 V | slow | schematic, extracted core | met on the schematic |
| VOUT window over a fixed-seed mismatch run, each sample trimmed at 27 C and 4.0 V (transistors) | vout_window_mismatch | at least 1.62, at most 1.98 V | 1.8543 V | tt sample 13 | schematic, extracted core | met on the schematic |
| VREF drift, box method, -40 to 125 C, untrimmed (extracted core) | ref_drift | at most 250 ppm/C | 174.9 ppm/C | slow | extracted | met |
| VOUT change from 3.0 to 5.5 V at 1 mA (transistors) | line_reg | at most 15 mV | 5.413 mV | fast iload=0.001 | schematic, extracted core | met on the schematic |
| regulation loop phase margin at 0 and 5 mA (transistors) | loop_pm | at least 45 deg | 73.827 deg | fast iload=0 | schematic, extracted core | met on the schematic |
| from the start of a 10 us supply ramp to VOUT within 2 % of final, current generator included (transistors) | startup | at most 50 us | 38.236 us | slow iload=0 vdd=3.0 | schematic, extracted core | met on the schematic |
| VDDH current with no load and test mode off (transistors) | iq | at most 60 uA | 53.269 uA | tt iload=0 temp=27 vdd=5.0 | schematic, extracted core | met on the schematic |
| ATEST against the VREF node in test mode, untrimmed, into 1 MOhm and 50 pF (transistors) | atest_vref | at most 10 mV | 0.822 mV | fast | schematic, extracted core | met on the schematic |
| VREF drift at the typical supply, box method, -40 to 125 C (extracted core) | ref_drift_typical_supply | at most 120 ppm/C | 176.84 ppm/C | slow vdd=5.0 | extracted | missed (stretch) |
| supply rejection at 100 kHz (transistors) | psrr_100k | at least 20 dB | 0.19154 dB | slow iload=0 | schematic, extracted core | missed on the schematic (stretch) |
| VOUT settled after power-up, after each load change and in test mode, every block as transistors and the controller acting (transistors) | function_typical | at least 1.62, at most 1.98 V | 1.7942 V | tt | schematic, extracted core | met on the schematic |
| VOUT settled after power-up, after each load change and in test mode, at every corner (transistors) | function | at least 1.62, at most 1.98 V | 1.8495 V | slow | schematic, extracted core | met on the schematic |
| test buffer phase margin as a follower into 1 MOhm and 50 pF (transistors) | atest_pm | at least 45 deg | 66.288 deg | fast | schematic, extracted core | met on the schematic |
| real-number model against transistors, VOUT over -40 to 125 C, parameters from block runs at the same corner (model) | model_agreement | at most 15 mV | 1.336 mV | fast | model | met on the schematic |
| failed checks of the controller's bench around the model | logic_bench | at most 0 | 0 | tt | RTL and gates (Icarus) | met on the schematic |
| controller outputs still unknown after reset | logic_reset | at most 0 | 0 | tt | RTL and gates (Icarus) | met on the schematic |
| worst setup slack of the routed controller at the slow corner | flow_setup | at least 0 ns | 46.863 ns | tt | routed (flow's STA) | met on the schematic |
| worst hold slack of the routed controller at the fast corner | flow_hold | at least 0 ns | 0.2186 ns | tt | routed (flow's STA) | met on the schematic |
| detailed-route and antenna violations of the routed controller | flow_route | at most 0 | 0 | tt | routed (flow's STA) | met on the schematic |
| 100-square res_xhigh_po body after the length repair, 1994 ohm/sq expected at 27 C | sheet_tt | at least 1974, at most 2014 ohm/sq | 1994.1 ohm/sq | tt | extracted | met |
| 100-square res_xhigh_po body after the length repair, 2546 ohm/sq expected at -40 C | sheet_slow | at least 2520, at most 2572 ohm/sq | 2546 ohm/sq | slow | extracted | met |
| 100-square res_xhigh_po body after the length repair, 1496 ohm/sq expected at 125 C | sheet_fast | at least 1481, at most 1511 ohm/sq | 1495.2 ohm/sq | fast | extracted | met |
| VOUT never above the window during the 10 us supply ramp (transistors) | startup_peak | at most 1.98 V | 1.8225 V | slow iload=0 vdd=5.5 | schematic, extracted core | met on the schematic |
| VOUT at the end of the start-up run, so that settle_us is judged against a regulated value (transistors) | startup_final | at least 1.62, at most 1.98 V | 1.7624 V | tt iload=0.005 vdd=3.0 | schematic, extracted core | met on the schematic |
| VOUT never above the window when EN rises with VDDH already up (transistors) | enable_peak | at most 1.98 V | 1.8225 V | slow vdd=5.5 | schematic, extracted core | met on the schematic |
| VOUT when 5 mA is released in 1 us, trim code 8 (transistors) | load_release | at most 1.98 V | 1.9463 V | slow | schematic, extracted core | met on the schematic |
| VOUT when 5 mA is applied in 1 us, trim code 8 (transistors) | load_apply | at least 1.62 V | 1.654 V | fast | schematic, extracted core | met on the schematic |
| times the sink or buffer enable came on where it must not: TEST_EN dropped mid-word, a key-0 word, EN cycled with TEST_EN high (transistors) | modes_no_enable | at most 0 | 0 | tt | schematic, extracted core | met on the schematic |
| enables that a valid word failed to set, so that modes_no_enable cannot pass on a dead controller (transistors) | modes_word_taken | at most 0 | 0 | tt | schematic, extracted core | met on the schematic |
| error amplifier output at 3.0 V, -40 C and 5 mA (transistors) | ota_headroom | at least 0.5 V | 0.5911 V | slow iload=0.005 | schematic, extracted core | met on the schematic |
| ATEST against the VREF node over the fixed-seed mismatch run, untrimmed (transistors) | atest_vref_mismatch | at most 10 mV | 2.628 mV | tt sample 3 | schematic, extracted core | met on the schematic |
| drain current of the test sink switch, turned on through the controller (transistors) | function_sink | at least 0.85, at most 1.15 mA | 1.095 mA | fast | schematic, extracted core | met on the schematic |
| controller outputs that differ from the shifted words in the whole-macro run (transistors) | function_test_mode | at most 0 | 0 | tt | schematic, extracted core | met on the schematic |
| trim bits that differ from code 8 (TRIM3 high, TRIM2 to TRIM0 low) from 10 us after the end of the supply ramp, with every TRIM pin open (transistors) | trim_open_bits | at most 0 | 0 | tt | schematic, extracted core | met on the schematic |
| VOUT with every TRIM pin open and no load, the last 30 us of a 160 us run (transistors) | trim_open_vout | at least 1.62, at most 1.98 V | 1.7647 V | tt | schematic, extracted core | met on the schematic |
| VDDH current with every TRIM pin open less that with the pins tied to code 8, no load (transistors) | trim_open_current | at most 1 uA | 0 uA | tt | schematic, extracted core | met on the schematic |
| current out of the four TRIM pins tied to VSS, the cost of the TRIM3 pull-up (transistors) | trim_low_pins | at most 1 uA | 0.045137 uA | fast | schematic, extracted core | met on the schematic |
| current into the four TRIM pins tied to VDDH, the cost of the TRIM0 to TRIM2 pull-downs (transistors) | trim_high_pins | at most 1 uA | 0.18241 uA | fast | schematic, extracted core | met on the schematic |
| VOUT 60 us after a start in the core's low state that a line sweep found at ss with low passives, 4.1 V and -40 C (transistors) | second_state_exit | at least 1.62, at most 1.98 V | 1.7627 V | tt vdd=3.0 | schematic, extracted core | met on the schematic |
| VREF peak above its final value when EN rises with VDDH already up (transistors) | enable_vref_peak | at most 5 % | 0.0032678 % | fast vdd=5.5 | schematic, extracted core | met on the schematic |
| VOUT at the worst point of the trimmed sweep, operating point against the end of a transient from rest (transistors) | op_vs_tran | at most 2 mV | 0.0017 mV | slow | schematic, extracted core | met on the schematic |
| VOUT change from 3.0 to 5.5 V at 1 mA over the fixed-seed mismatch run, untrimmed (transistors) | line_reg_mismatch | at most 15 mV | 4.683 mV | tt iload=0.001 sample 13 | schematic, extracted core | met on the schematic |
| VOUT through a 300 ns EN low pulse and the restart after it, no load (transistors) | en_fall_vout | at least 1.62 V | 1.721 V | tt vdd=5.5 | schematic, extracted core | met on the schematic |
| peak VOUT shunt current from the first EN fall to the end of a lasting disable, no load; the shunt idles below 1 uA and sinks milliamperes once it fires, so 10 uA says it stays off (transistors) | en_fall_shunt | at most 10 uA | 0.053684 uA | fast vdd=3.0 | schematic, extracted core | met on the schematic |
| largest forward bias of any p+ region in a well tied to a signal, from the first EN fall to the end of a lasting disable (transistors) | en_fall_junction | at most 0.3 V | 1.0829 V | slow vdd=5.5 | schematic, extracted core | missed on the schematic |
| VOUT never above the window through a 300 ns EN low pulse, the restart after it and a lasting disable, no load (transistors) | en_fall_peak | at most 1.98 V | 1.8394 V | slow vdd=3.0 | schematic, extracted core | met on the schematic |
| rise of VOUT while EN is low, through the 300 ns pulse and a lasting disable that parks the pass drive, no load (transistors) | en_fall_lift | at most 20 mV | 8.424 mV | fast vdd=5.5 | schematic, extracted core | met on the schematic |
| VOUT through a 3 us EN low pulse and the restart after it, no load (transistors) | en_restart_vout | at least 1.62 V | 1.7246 V | fast vdd=3.0 | schematic, extracted core | met on the schematic |
| VOUT never above the window through EN low pulses of 3 us and 30 us and the restarts after them, no load (transistors) | en_restart_peak | at most 1.98 V | 1.8402 V | slow vdd=3.0 | schematic, extracted core | met on the schematic |
| peak VOUT shunt current through EN low pulses of 3 us and 30 us and the restarts after them, no load (transistors) | en_restart_shunt | at most 10 uA | 0.33271 uA | fast vdd=3.0 | schematic, extracted core | met on the schematic |
| VOUT when 5 mA is applied in 1 us at 3.0 V and 125 C, trim code 8 (transistors) | load_apply_hot | at least 1.62 V | 1.6314 V | fast vdd=3.0 | schematic, extracted core | met on the schematic |
| highest VOUT while 5 mA is applied in 1 us and held, 200 pF, trim code 8 (transistors) | load_apply_peak | at most 1.98 V | 1.8195 V | slow | schematic, extracted core | met on the schematic |
| VOUT over 3.0 to 5.5 V, -40 to 125 C and 0 to 5 mA, after the model's own trim at 27 C and 4.0 V (model) | model_grid | at least 1.62, at most 1.98 V | 1.8518 V | slow | model | met on the schematic |
| lowest VOUT from the start of a 1 mA load edge of 1 us to the end of the recovery after its release, 200 pF, trim code 8 (transistors) | load_small_min | at least 1.62 V | 1.6821 V | fast | schematic, extracted core | met on the schematic |
| highest VOUT from the start of a 1 mA load edge of 1 us to the end of the recovery after its release, 200 pF, trim code 8 (transistors) | load_small_max | at most 1.98 V | 1.9452 V | slow | schematic, extracted core | met on the schematic |
| lowest VOUT while VDDH steps 0.5 V in 1 us and back, 3.0 to 3.5 V and 5.5 to 5.0 V, at no load and 5 mA, trim code 8 (transistors) | line_step_min | at least 1.62 V | 1.6628 V | fast iload=0 vdd=3.0 | schematic, extracted core | met on the schematic |
| highest VOUT while VDDH steps 0.5 V in 1 us and back, 3.0 to 3.5 V and 5.5 to 5.0 V, at no load and 5 mA, trim code 8 (transistors) | line_step_max | at most 1.98 V | 1.9714 V | slow iload=0 vdd=3.0 | schematic, extracted core | met on the schematic |
| worst supply rejection from 1 kHz to 10 MHz, so that no VDDH ripple is amplified onto VOUT (transistors) | psrr_peak | at least 0 dB | -0.20877 dB | slow iload=0.005 | schematic, extracted core | missed on the schematic |
| regulation loop phase margin at 50 uA and 500 uA, between the ends that loop_pm covers (transistors) | loop_pm_mid | at least 45 deg | 83.415 deg | fast iload=5e-05 | schematic, extracted core | met on the schematic |
| VOUT when 5 mA is applied in 1 us, held 20 mV inside the window at both ends of the supply, trim code 8 (transistors) | load_apply_margin | at least 1.64 V | 1.6314 V | fast vdd=3.0 | schematic, extracted core | missed on the schematic |
| highest VOUT while 5 mA is applied in 1 us and held, 20 mV inside the window at both ends of the supply, trim code 8 (transistors) | load_peak_margin | at most 1.96 V | 1.832 V | slow vdd=5.5 | schematic, extracted core | met on the schematic |
| VOUT when 5 mA is released in 1 us, 20 mV inside the window at both ends of the supply, trim code 8 (transistors) | load_release_margin | at most 1.96 V | 1.9463 V | slow vdd=3.0 | schematic, extracted core | met on the schematic |
<!-- end of generated table -->

The quiescent current is taken from a transient with test mode off. The drawn core alone (`signoff run signoff/vdc_core.toml` in the same CI run) has no DRC error, matches its schematic in LVS with 50 devices and 7 ports, and gives a reference drift of 122.3 and 124.0 ppm/C at tt, 174.9 and 177.4 ppm/C at slow and 68.8 and 69.9 ppm/C at fast, at 3.0 and 5.5 V, on its extraction (tag extracted). Every drift figure here scales each res_xhigh_po body's length by 1 + tc1 (T - 25) + tc2 (T - 25)^2 with the kit card's body coefficient, tc1 = -1.47e-3 /K and tc2 = 2.7e-6 /K^2, because ngspice drops that coefficient.

## Typical curves

The curves are drawn by `make plots` (scripts/datasheet_plots.py) from the tables that a sign-off run left in its run folders. They are generated files. All come from the CI run of commit 93b4629, and the 5 C steps of the trimmed VOUT from the temp_fine sweep of `make sweeps` (doc/sweeps.md).

![VREF against temperature](datasheet/vref_temperature.png)

VREF of the extracted core over temperature at each corner, untrimmed and loaded by the reference divider. The box-method drift is the spread over the 27 C value and the 165 C span.

![Trimmed VOUT against temperature](datasheet/vout_temperature.png)

VOUT after the trim at 27 C and 4.0 V, at each corner's supply, with no load (filled marks, solid lines) and 5 mA (open marks, dashed lines). The marks are the sign-off run's three temperatures and the lines are the 5 C steps of `make sweeps` (temp_fine, doc/sweeps.md). The grey band is the 1.62 to 1.98 V window.

![VOUT against VDDH](datasheet/vout_supply.png)

VOUT at 1 mA with trim code 8 as VDDH ramps from 3.0 to 5.5 V over 20 ms, from a start at rest at 3.0 V (the line regulation bench).

![Start-up](datasheet/startup.png)

VOUT as VDDH ramps from 0 V to 3.0 V (solid) and to 5.5 V (dashed) in 10 us, with EN tied to VDDH and no load. The times to come within 2 % of the final value are in the table (row startup), and slower ramps are in doc/sweeps.md.

![Load step](datasheet/load_step.png)

VOUT as 5 mA is applied over 1 us at 70 us and removed over 1 us at 110 us, with trim code 8, 200 pF and a 5 ns time step. The grey lines are the window. The dip at 70 us and the overshoot at 110 us are described under load steps.

![Loop gain](datasheet/loop_gain.png)

Loop gain at the feedback node by Tian's double injection, at tt with no load and with 5 mA.

## Enable

EN high turns the converter on, and VOUT comes up as in the start-up curve once the core and the bias are ready. Raising EN at a steady supply with VOUT at 0 V is clean at every corner (row enable_peak).

EN low clears the controller at once. The regulation loop rides through for 8.6 to 19 us on its held reference and a local bias drawn from VOUT, so a short EN glitch does not disturb the SRAM. A 300 ns low pulse keeps VOUT between 1.7210 and 1.8394 V, and a 3 us pulse above 1.7246 V. A pulse longer than the ride-through is a disable followed by a restart: the 30 us pulse of the rows parks the converter, and VOUT decays far below the window before EN returns. VOUT stays below 1.8402 V through both pulses and the restarts after them, with the overvoltage shunt below 0.34 uA (rows en_fall_vout, en_fall_peak, en_fall_shunt, en_restart_vout, en_restart_peak and en_restart_shunt, CI run of commit 93b4629, no load). After the ride-through time the pass device, the bias and the overload paths turn off, and VOUT is not discharged. It decays through the feedback divider (about 180 kOhm, so about 36 us on 200 pF with no load) and through the load, so the SRAM is never dumped through a switch. An SRAM that must lose its contents on disable needs a discharge of its own. When EN rises after that, the loop restarts from the decayed VOUT and ramps it back with the reference, without overshoot.

The step of the amplifier output when the pass drive parks lifts VOUT by at most 8.4 mV (row en_fall_lift). Note that when EN falls, the reference divider's upper clamp is forward-biased for a moment (row en_fall_junction, up to 1.08 V at slow and 5.5 V, listed in signoff/pending).

## Trim procedure

The divider tap is chosen once per part, on the tester, and then fixed on the static pins.

1. Hold the part at 27 C. Apply 4.0 V to VDDH with no load on VOUT, and raise EN. Keep TEST_EN low.
2. For each code from 0 to 15, drive TRIM3 to TRIM0 with the code (1 at VDDH, 0 at VSS), wait 100 us, and measure VOUT at the pin. Code 0 gives the lowest VOUT and each step up raises it by about 1.7 %.
3. Choose the code whose VOUT lies nearest 1.800 V. On a tie, take the lower code.
4. Tie or fuse TRIM3 to TRIM0 to that code. An open TRIM3 reads 1 and an open TRIM2, TRIM1 or TRIM0 reads 0, so only the bits that differ from code 8 need a connection, to VSS for TRIM3 and to VDDH for the others. For example, code 10 needs TRIM1 at VDDH, and code 6 needs TRIM3 at VSS with TRIM2 and TRIM1 at VDDH. With a fuse from each pin to its opposite rail, the fuses of the pins that keep their open level are blown.

A part with every TRIM pin open runs at code 8, near the middle of the range, and is inside the window untrimmed. In the trim_open bench (CI run of commit 93b4629, schematic, extracted core, no load) VOUT settled at 1.765 V at tt, 1.819 V at slow and 1.774 V at fast (row trim_open_vout). The open pins draw nothing more than pins tied to code 8 (row trim_open_current).

A pin costs current only when it is tied against its pull. The four pins tied to VSS draw 0.0002 uA in all at tt and 0.045 uA at fast, which is TRIM3's pull-up, and tied to VDDH 0.145 uA at tt and 0.182 uA at fast, which is the pull-downs of TRIM2 to TRIM0 (rows trim_low_pins and trim_high_pins, CI run of commit 93b4629). The pull-up also takes 23 to 56 nA from VDDH at every code. Code 7 costs the most, 117 to 261 nA from VDDH over tt, slow, fast, ss at 125 C and ff at -40 C, at 3.0 and 5.5 V, in the input buffer's block bench (commit 1e786fa, schematic).

VOUT itself is measured, so the divider, the amplifier's offset and the reference are all inside the trim. The residual error after trim is at most half a step, about +-15 mV at 27 C and 4.0 V. The sign-off trim search does exactly this on the transistor netlist and chose code 9 at tt, 9 at slow and 10 at fast, with VOUT at the chosen code of 1.7935, 1.8140 and 1.8112 V (CI run of commit 93b4629). Over a fixed-seed mismatch run of 20 samples, each trimmed the same way, VOUT stayed in the window over supply, temperature and load (row vout_window_mismatch in the table).

## Test mode and the tester procedure

The controller is a 4-bit serial register on TCK and TDI. A word is four bits sent key bit first, and takes effect on its fourth rising TCK edge if its key bit is 1. The outputs change once per word and never while a word is shifted. TEST_EN low or EN low clears the controller at once, so a partial word is lost.

| Bit | Order | Name | When 1 |
|---|---|---|---|
| 3 | first | key | the word is taken |
| 2 | second | SINK_EN | 1 mA sink on VOUT |
| 1 | third | BUF_EN | test buffer drives ATEST |
| 0 | last | SEL | VFB on ATEST (0 selects VREF) |

Power-up order:

1. Hold TEST_EN low. Ramp VDDH and raise EN in any order.
2. Wait until both have been up for 50 us. The controller runs from VOUT, so before then its flops may hold any state, and only TEST_EN low keeps them cleared.
3. Raise TEST_EN, then send words. Change TDI while TCK is low.

TEST_EN must also be low whenever EN is low.

| Measurement | Word (first bit first) | ATEST | Settling into 1 MOhm and 50 pF |
|---|---|---|---|
| VREF | 1, 0, 1, 0 | VREF, about 2.26 V | within 1 mV 5.9 us after the word at tt, 11.7 us at slow, 2.7 us at fast |
| VFB | 1, 0, 1, 1 | VFB, about 1.47 V | within 1 mV 7.5, 12.5 and 4.2 us after switching from VREF |
| sink check | 1, 1, 0, 0 | high impedance | VOUT and the VDDH current settle within 25 us |
| all off | 1, 0, 0, 0 | high impedance | |

The settling times come from the block bench benches/block/test_testbuf_settle.sp and its copies with the slow and fast models, supplies and temperatures (schematic, rerun on commit c19a3dd), and the tester should allow 15 us. For example, to read VREF the tester drives TDI to 1 and gives one TCK pulse, then 0, 1 and 0 with a pulse each. After the fourth pulse BUF_EN is high and SEL is low, and ATEST follows VREF. ATEST reads VREF within 10 mV of the internal node at every corner and over the 20-sample mismatch run (rows atest_vref and atest_vref_mismatch). VFB, divided back by the tap ratio, gives VOUT as the loop sees it.

The sink check compares VOUT and the VDDH current with the sink off and on. Row function_sink judges the current of the sink switch itself. The VDDH difference that the tester measures is larger, because the sense copy and the pass-gate follower also draw more at the higher load. The tester therefore divides the difference by the ratio below to get the sink current.

| Corner | Sink switch current | VDDH current, sink on less off | Ratio | VOUT fall |
|---|---|---|---|---|
| tt | 0.9787 mA | 1.049 mA | 1.072 | 0.13 mV |
| slow | 0.9136 mA | 0.9793 mA | 1.072 | 0.12 mV |
| fast | 1.095 mA | 1.177 mA | 1.075 | 0.85 mV |

The figures come from the function bench at each corner in the CI run of commit 93b4629 (schematic, extracted core), with the sink resistor at 30.3 um; row function_sink in the table above is the switch's own current. The ratio stays between 1.072 and 1.075 here and between 1.069 and 1.078 at the range crossings, so 1.07 serves every part within 1 %. The VOUT fall is VOUT with the buffer on VFB against VOUT with the sink alone, the load regulation of 1 mA. At the range crossings the sink current spreads beyond 0.85 to 1.15 mA (signoff/pending, sink_crossings), so the tester takes the measured current rather than the nominal 1 mA.

## Load steps and decoupling

The loop's unity-gain frequency is 60 to 100 kHz, so a fast load step is first carried by the decoupling capacitor. An undervoltage detector in the error amplifier pulls the pass gate directly and moves the amplifier output once VFB falls about 16 mV below the reference, and an overvoltage path with a shunt on VOUT catches a release.

With the specification's 200 pF and trim code 8, the code that the load-step rows run (load_apply, load_apply_hot, load_apply_peak, load_release, load_small_min and load_small_max), the window is promised for load steps of up to 5 mA with edges of 1 us or slower, in either direction, at every corner and at 3.0 and 5.5 V. With the same code, the code that rows line_step_min and line_step_max run, it is also promised for VDDH steps of 0.5 V in 1 us anywhere in 3.0 to 5.5 V, at no load and 5 mA. Neither promise is made for another code. At the codes that the trim procedure picks at the fast and slow corners, which raise the level that an overshoot starts from, these cases fail: at the fast corner (125 C) with code 10, releasing 5 mA over 1 us takes VOUT above 1.98 V at 3.0 and 5.5 V, and at the slow corner (-40 C) with code 9 the same release reaches 1.98 V at 3.0 V. A rising VDDH step of 0.5 V in 1 us at either end of the range (3.0 to 3.5 V, and 5.0 back to 5.5 V) with no load takes VOUT above 1.98 V at the slow corner with code 9 and at the fast corner with code 10, and at the fast corner with code 10 a held 5 mA does not keep it inside either. At code 8 the worst dip comes with 5 mA applied at fast and 3.0 V, 1.6314 V, where it leaves less than 20 mV to the bottom of the window (row load_apply_margin, listed in signoff/pending).

| Step (from 0) | Edge | Added decoupling | VOUT range, tt | VOUT range, fast |
|---|---|---|---|---|
| 5 mA | 1 us | none | 1.6380 to 1.8759 V | 1.6573 to 1.9287 V |
| 5 mA | 100 ns | none | 1.5155 to 2.0292 V | 1.5335 to 2.0856 V |
| 5 mA | 10 ns | none | 1.3649 to 2.0448 V | |
| 5 mA | 100 ns | 800 pF | 1.5873 to 1.9536 V | |
| 5 mA | 100 ns | 1.6 nF | 1.6014 to 1.9301 V | |
| 2 mA | 1 us | none | 1.6628 to 1.8721 V | 1.6789 to 1.9131 V |
| 1 mA | 1 us | none | 1.6718 to 1.8740 V | 1.6831 to 1.9169 V |

The figures come from `make sweeps` (doc/sweeps.md, run on commit 7716b08), each the lowest and highest VOUT from the first edge to 40 us after the second. The rows with 800 pF and 1.6 nF show what decoupling buys against fast edges and are not an operating recommendation: the loop is compensated for 200 pF, and added decoupling lowers its phase margin at light load, below the specification's 45 degrees from 1 nF in all at the fast corner. A 5 mA edge of 100 ns needs more than 1.6 nF beside the 200 pF: with 800 pF its release stays in the window, but its dip is still 19 mV short with 1.6 nF, and that much decoupling slows the recovery after a release to more than 40 us. For SRAM activity that switches 5 mA faster than 1 us, we recommend limiting the current step per microsecond in the SRAM's own sequencing (for example, enabling banks in turn).

A full VDDH step from 3.0 to 5.5 V in 1 us is not covered. VOUT overshoots to 1.99 to 2.05 V on the way up, and on the way down it falls to 1.50 to 1.61 V at tt and fast and to 0.50 V at slow with 5 mA, where the reference core loses its current (doc/sweeps.md). Keep supply slopes below 0.5 V/us, and with that, as above, the window is promised at trim code 8 only; a part trimmed to code 9 at the slow corner or to code 10 at the fast corner leaves it on a rising 0.5 V step in 1 us.

## Output noise

The noise of VREF and VOUT was estimated with `.noise` from 10 Hz to 100 kHz on the transistor netlist at each corner, with trim code 8 and no load (`make sweeps`, benches/sweeps/noise.py, run on commit ae63afa). ngspice gives no thermal noise to the res_xhigh_po bodies, because the PDK models them as behavioural resistors. We added it by hand: for each body, an AC current across it gives its transfer impedance to VREF and to VOUT, and 4kT/R times its square is added to the spectrum. The beta-multiplier's resistor dominates this part at VREF, and the reference divider's two legs at VOUT. The figures are an estimate, and the controller, idle in normal operation, adds nothing.

| Corner | VREF, ngspice | VREF, res_xhigh_po added | VREF total | VOUT, ngspice | VOUT, res_xhigh_po added | VOUT total | VOUT density at 1 kHz |
|---|---|---|---|---|---|---|---|
| tt, 5.0 V, 27 C | 112 uV | 50 uV | 123 uV | 244 uV | 73 uV | 254 uV | 1.94 uV/rtHz |
| slow, 3.0 V, -40 C | 98 uV | 48 uV | 109 uV | 183 uV | 63 uV | 194 uV | 1.50 uV/rtHz |
| fast, 5.5 V, 125 C | 147 uV | 60 uV | 159 uV | 336 uV | 85 uV | 346 uV | 2.68 uV/rtHz |

All figures are rms over 10 Hz to 100 kHz, and the parts add in power. At tt the VOUT density falls from about 14 uV/rtHz at 10 Hz to 0.5 uV/rtHz at 100 kHz, and the decades from 10 Hz to 1 kHz, 1 to 10 kHz and 10 to 100 kHz give 112, 108 and 188 uV rms of the ngspice part. An SRAM sees at most about 0.35 mV rms, far below the window's margin.

## Sweeps beyond CI

`make sweeps` runs the longer sweeps of benches/sweeps/sweeps.toml at the three corners, outside CI. Their results are recorded in doc/sweeps.md, misses included.
