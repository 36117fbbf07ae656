# vdc_ctrl testbenches

The controller has two Icarus testbenches in benches/logic. vdc_ctrl_tb.sv puts the RTL of vdc_ctrl around the real-number model of the macro and drives it as the tester does. vdc_ctrl_reset_tb.sv looks for unknown outputs after power-up and after each clear, once on the RTL and once on the gate-level netlist. The `logic` command bench (benches/logic.py) compiles and runs all three with `iverilog -g2012` and `vvp` in the run folder, and prints `failures` for the row logic_bench and `unknown_outputs` for the row logic_reset. Both rows are judged at tt only, since no corner bears on an RTL simulation.

## Testbench around the model

EN drives both the controller and the model, and the controller's SEL, BUF_EN and SINK_EN drive the model's test inputs. The model runs on its built-in tt parameters at 27 C with no load. VDDH ramps from 0 to 4.0 V in 10 us with EN and TEST_EN low. EN rises 1 us later, and the testbench picks the trim code whose VOUT is nearest 1.8 V, as the tester does at 4.0 V. VDDH then goes to 5.0 V. TEST_EN rises 50 us after EN, and the testbench stops with $fatal if it ever raises TEST_EN sooner.

Words are sent key bit first. TCK idles low, TDI changes halfway through the low half of each TCK cycle, and TCK rises a quarter period later, so TDI has a quarter period of setup and three quarters of hold. The word sequence runs at 1 MHz and again at 10 MHz, the highest rate of the port table.

| Step | Words sent | Checked after the word |
|---|---|---|
| power-up | none | outputs low, ATEST 0.0, VOUT in the 1.62 to 1.98 V window, VREF and VFB more than 0.1 V apart |
| read VREF | 1, 0, 1, 0 | SEL 0, BUF_EN 1, SINK_EN 0, ATEST within 10 mV of VREF |
| read VFB | 1, 0, 1, 1 | SEL 1, BUF_EN 1, SINK_EN 0, ATEST within 10 mV of VFB |
| sink alone | 1, 1, 0, 0 | SINK_EN alone high, ATEST 0.0, VOUT step as below |
| all off | 1, 0, 0, 0 | outputs low, ATEST 0.0, VOUT back within 1 uV |
| key-0 word | 1, 0, 1, 0, then 0, 1, 1, 1, then 1, 0, 1, 1 | the key-0 word leaves the outputs at 010, and the next word is still framed |
| TEST_EN dropped | 1, 1, 0, 0, then three bits of 1, 0, 1, 1 | outputs low 1 ns after TEST_EN falls. After the 50 us wait, the fourth bit alone must not complete the dropped word |
| EN cycled | 1, 0, 1, 1, then EN low for 1 us with TEST_EN high | outputs low and ATEST 0.0 1 ns after EN falls, still low after EN rises. After TEST_EN is rearmed, read VREF and all off work again |

The key-0 and dropped-word steps run at both rates, and the EN step at 10 MHz. A monitor fails any change of SEL, BUF_EN or SINK_EN during a word, except in the time step of its fourth rising edge, so the outputs are also checked while a word is shifted. Every check that fails prints a line starting with FAIL. At the end the testbench prints the number of checks (86) and `failures = N`. A watchdog ends the run with $fatal at 2 ms of simulated time.

ATEST is compared with the model's own VREF and VFB within 10 mV, the specification's ATEST limit. The 0.1 V split makes sure that a swapped SEL cannot pass.

The sink step is judged against the model's own load coefficient. Before TEST_EN rises, the testbench raises iload by 1 mA for 100 ns and records how far VOUT falls. With SINK_EN high, VOUT must then fall by 0.85 to 1.15 times that step, which is the specification's 0.85 to 1.15 mA window for the sink. This catches a sink that is missing, doubled or of the wrong sign. The step must also lie between 0 and 20 mV, a bound that does not rest on the model. A 1 mA step above 20 mV would mean more than 100 mV of load error over 0 to 5 mA, over half of the 180 mV between 1.8 V and either edge of the window. The parameter file that the model bench wrote at tt gives 0.16 mV per mA on VOUT (load_gain of -0.131 V/A on VFB, divided by the tap ratio of code 10) and a 0.924 mA sink, so we expect a step near 0.15 mV.

## Reset test

Icarus leaves every register and every UDP of the cell models unknown at time 0. The test places four controllers, each with its own pins. The pins stay unknown for the first 100 ns, while VOUT would be rising, so the first clear meets flops that have never been set. At 50 ns the testbench stops with $fatal if unit 0's outputs are already known, because the test could then show nothing. Each sample counts SEL, BUF_EN and SINK_EN, and every X or Z output is one unknown output with its own FAIL line.

| Unit | Sequence | Samples |
|---|---|---|
| 0 | power-up with TEST_EN low and EN high, then 8 TCK edges with TDI high and 4 with TDI unknown | 3 |
| 1 | power-up with EN and TEST_EN low, then EN high | 2 |
| 2 | power-up with EN low and TEST_EN high, then 4 TCK edges | 2 |
| 3 | power-up with TEST_EN low. Then the word 1, 1, 1, 1, six unknown TDI bits and an unknown TCK edge before a TEST_EN clear, the same word and five unknown bits at 1 MHz before an EN clear, EN back high, three unknown bits before EN and TEST_EN fall together, and TEST_EN unknown with EN low | 6 |

In the gate-level run, the outputs of unit 3 are unknown before its TEST_EN and EN clears, so those clears are shown removing an X. The RTL's output register loads only on a key bit of 1, so unknown TDI does not reach it and it held 111 before those clears.

The gate-level run simulates the netlist that signoff gives the bench in $SIGNOFF_NETLIST, which is build/vdc_ctrl.sp from scripts/synth_ctrl.sh. benches/logic.py turns the vdc_ctrl subcircuit into Verilog on the PDK's sky130_fd_sc_hd cell models (compiled with FUNCTIONAL and a 1 ns unit delay in the flops). It takes each cell's pin order from the netlist, leaves out the supply pins and requires them on VDDL or VSS. It stops on anything other than a plain instance of a kit cell. The cell models compile in Icarus 13 without error.

## Reading the logs

benches/logic.py exits with an error on stderr, and prints no figure, when a source is missing, iverilog fails, vvp exits non-zero (a $fatal included) or runs for more than 120 s, or the log is not as expected. A summary line must appear exactly once, as `failures = N` or `unknown_outputs = N`, with no FAIL line after it, and N must equal the number of FAIL lines. The tally line (`# M checks`, `# M outputs sampled`) must be there with M above 0 and at least N. unknown_outputs is the sum of the RTL and gate-level runs. tests/test_logic.py covers these cases, the netlist conversion and a testbench that never finishes, in about a second.

## Results

From `signoff sim signoff/vdc.toml logic --corner tt` on commit eba6b45 of the logic branch, with model/vdc_model.sv as of commit b285508 (the model's built-in tt parameters). The analog side comes from the model and the logic from the RTL, and the reset test also from the gate-level netlist.

| Figure | Value | Limit | Source |
|---|---|---|---|
| failures | 4 of 86 checks | at most 0 | RTL around the model |
| unknown_outputs | 0 of 39 outputs on the RTL, 0 of 39 on the gates | at most 0 | RTL and gate-level netlist |

The trim search picked code 10 (VOUT 1.7998 V at 4.0 V). All four failures are the sink step check ("VOUT step 0.000 mV with the sink on"), in the sink alone step at both rates and before the dropped word at both rates. The model's built-in tt parameters are still design values with load_gain at 0, so VOUT does not move with load at all. When we ran the same testbench by hand with the model bench's tt parameter file (+vdc_params), it read 0 failures: VOUT 1.80238 V at 5.0 V and 0.1624 mV lower at 1 mA. logic_bench stays on the pending list until the built-in parameters carry a load coefficient.

## Planted fault

tests/cases/faults/ctrl_word_on_third_edge.patch makes the output register compare the bit counter with 2 instead of 3, so that it loads on the third TCK edge of a word, one bit early. The key, SINK_EN and BUF_EN bits then land in SINK_EN, BUF_EN and SEL, and the bit sent before the key gates the load. Its [[fault]] entry fails spec:logic_bench and rebuilds build/vdc_ctrl.sp, so that the gate-level reset run simulates the patched design too.

We applied the patch to a scratch copy of commit eba6b45 with the same model file, rebuilt the netlist and ran the bench there. It read failures = 47 (unknown_outputs = 0): wrong outputs after the read VREF, read VFB and sink alone words, ATEST on the wrong node, and 6 output changes in the middle of a word. The testbench run by hand on the patched copy with the tt parameter file read 52. Before the fault was chosen, four more slips were tried by hand on the RTL and each failed the testbench: the key bit ignored (the key-0 word then set 111), SEL and BUF_EN swapped, EN left out of the clear, and TEST_EN left out of the clear. Taking the output register's clear away made the reset test read 24 unknown outputs, and tying one flop's reset high in the gate-level netlist made it read 13.

## Failures met

The first version of the bench simulated build/vdc_ctrl.v, the Verilog that Yosys writes beside the SPICE netlist. signoff refused its figures because the command never read $SIGNOFF_NETLIST. The bench now builds its gate-level Verilog from that netlist, so the reset test runs on exactly the circuit that signoff names as the cell.

The sink step check fails on the model's built-in parameters, as described under Results. It stays in, and the row is listed as pending.
