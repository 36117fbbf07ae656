# Test sink current

The test sink in vdc_out is VOUT across a res_high_po_5p73 resistor (Xsink_res) and a 40/0.5 um NMOS switch (Xsink_sw), switched by SINK_EN through a slow gate filter. The row function_sink (0.85 to 1.15 mA) judges the current of that switch, taken as its drain current averaged over the last 2 us of the sink word in the function bench. The tester cannot reach the switch, so it reads the VDDH current with the sink on less the current with it off, and divides that by the ratio in the table below.

## What was wrong

Up to commit a39e852 the function bench took the VDDH difference itself as the sink current. That difference also carries the extra current of the sense copy (1/50 of the pass device, so 2 % of the sink) and the extra bias of the pass-gate follower at the higher load, so the bench read about 1.07 times the sink. With the 32.2 um resistor of that commit, the switch carried 0.8513 mA at slow, only 1.3 uA inside the limit, while the row read 0.9123 mA. The resistor had been centred on that inflated reading.

## Fix

The bench now saves the drain current of the switch (`@m.xdut.xout.xsink_sw.msky130_fd_pr__nfet_g5v0d10v5[id]`) and prints its average as `sink_ma`, which the row reads. The VDDH difference is still printed as `sink_supply_ma`, and the ratio of the two as `sink_ratio`.

We then centred the sink on the window with the resistor length alone, so that slow and fast sit equally far inside it. The switch stays at 40/0.5 um, where its drop is about 2 % of VOUT. A first length of 29.5 um came from vdc_out alone with VOUT held at each corner's trimmed value (1.7925 V at slow, 1.7857 V at fast), and gave 0.9241 mA at slow and 1.125 mA at fast in the function bench. In that bench VOUT is higher during the sink word (1.824 V at slow, 1.839 V at fast), so we scaled the length to 30.3 um.

## Results

Function bench, `signoff sim signoff/vdc.toml function --corner NAME` (schematic, extracted core). The rows marked 32.2 um ran the vdc_out and vdc_inbuf of commit a39e852 under the bench of commit cc93e6f, from a scratch copy of the project, so that both currents are read the same way.

| Corner | Resistor | Switch current (row) | VDDH on less off | Ratio | Commit |
|---|---|---|---|---|---|
| tt | 32.2 um | 0.9282 mA | 0.9955 mA | 1.072 | a39e852 circuit |
| slow | 32.2 um | 0.8513 mA | 0.9123 mA | 1.072 | a39e852 circuit |
| fast | 32.2 um | 1.037 mA | 1.116 mA | 1.076 | a39e852 circuit |
| tt | 30.3 um | 0.9827 mA | 1.053 mA | 1.072 | cc93e6f |
| slow | 30.3 um | 0.9012 mA | 0.9655 mA | 1.071 | cc93e6f |
| fast | 30.3 um | 1.097 mA | 1.180 mA | 1.076 | cc93e6f |

With 30.3 um the margin is 51 uA at slow and 53 uA at fast. The real-number model takes its sink from vdc_out alone with VOUT held at 1.8 V, and its sink run gave 0.978 mA at 27 C (`signoff sim signoff/vdc.toml model --corner tt` on commit 076b52e, schematic), close to the 0.9827 mA of the switch at tt. The ratio stays between 1.069 and 1.078 at every corner and crossing we ran, so the tester can take 1.07 and be within 1 %.

The range crossings were rerun with the same bench, `signoff sim benches/crossings/crossings.toml function --corner NAME` on commit cc93e6f:

| Crossing | Switch current | VDDH on less off | Ratio |
|---|---|---|---|
| ff, 3.0 V, 125 C, low passives | 1.079 mA | 1.159 mA | 1.074 |
| ss, 5.5 V, -40 C, high passives | 0.9086 mA | 0.9753 mA | 1.073 |
| ss, 3.0 V, 125 C, high passives | 0.8110 mA | 0.8675 mA | 1.070 |
| ss, 3.0 V, -40 C, low passives | 1.185 mA | 1.267 mA | 1.069 |
| ff, 5.5 V, 125 C, high passives | 0.8255 mA | 0.8895 mA | 1.078 |

The crossings still leave the window, for the reason given in the vdc_out notes: the res_high_po sheet and its temperature coefficient spread by more than the window allows, whatever the length.
