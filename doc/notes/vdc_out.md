# vdc_out: test sink

The test sink puts a known load on VOUT so that the tester can check regulation. It is VOUT across one res_high_po_5p73 resistor (32.2 um long, about 1.8 kOhm) and a 40/0.5 um NMOS switch, whose gate is slowed to a few microseconds by a res_high_po and MIM filter. The pass side, the divider and the tap tree are described in the vdc_ea notes, and the divider and the tap tree are typed out by scripts/divider_taps.py.

## Why the sink current spreads

The sink current is VOUT over the resistor. VOUT is regulated, so the current follows the resistor alone, and the resistor follows the sheet of res_high_po and its temperature coefficient. The PDK gives that sheet as 325 ohm/sq, 370 ohm/sq at its high corner and 277 ohm/sq at its low corner, with tc1 = 0.514e-3 /K about 30 C. From -40 to 125 C the resistor moves by -3.6 % to +4.9 %. The extremes therefore sit at high sheet and 125 C (388 ohm/sq) and at low sheet and -40 C (267 ohm/sq), a ratio of 1.45. The 0.85 to 1.15 mA window of the function_sink row is a ratio of 1.35, so no length of this resistor can hold the window once the passives corners are crossed with temperature. The locked corners pair high sheet with -40 C and low sheet with 125 C, so there the spread is only 1.22 and the row is met.

We looked at the other ways of making the current:

| Sink | Spread over the crossings | Why |
|---|---|---|
| VOUT over res_high_po (as built) | about 1.46 | sheet 1.34 and temperature 1.09 |
| VREF or VREFD over a res_high_po resistor, through a regulating amplifier | about 1.45 | the same resistor, VREF only removes the 3 % of VOUT |
| a mirror of the core current | more than 2 | the core current is PTAT over res_xhigh_po, whose sheet spreads by 15 % and whose resistance falls by 40 % from -40 to 125 C |
| res_high_po in series with about 20 % of res_xhigh_po, so that the temperature coefficients cancel | about 1.37 | the sheet spread of both poly layers stays, and res_xhigh_po brings the repair of each per-corner netlist and its false kV operating points into vdc_out |

Every current that the chip can make on its own is a voltage over one of the PDK's resistors or a MOS current, and the PDK's resistor corners move every poly layer the same way. A reference voltage does not follow the sheet, so each choice keeps at least the 1.34 of the sheet itself, which leaves 1 % of the window for VOUT, the switch and temperature. We kept the plain sink, centred on the geometric mean of the crossing extremes (0.996 mA at tt), and give the tester the measured current instead of a nominal one.

## Current for the tester

The sink current is known on each part only by measuring it. The tester procedure should read the VDDH current with the sink off and then on (the word 1, 1, 0, 0, then 1, 0, 0, 0), about 25 us after each word, and take the difference as the sink current, which is what the `function` bench does. Without that measurement the tester can rely on the range in the table below.

| Where | Sink current | Run |
|---|---|---|
| tt, slow, fast | 0.912 to 1.119 mA | `function` in the sign-off run of commit 7ee11d4 (schematic) |
| tt | 0.9956 mA | `signoff sim signoff/vdc.toml function --corner tt` on commit 98556f4 (schematic) |
| ff, 3.0 V, 125 C, low passives | 1.096 mA | `make crossings` on commit 5a9c87d (schematic) |
| ss, 5.5 V, -40 C, high passives | 0.922 mA | the same |
| ss, 3.0 V, 125 C, high passives | 0.820 mA | the same |
| ss, 3.0 V, -40 C, low passives | 1.198 mA | the same |
| ff, 5.5 V, 125 C, high passives | 0.844 mA | the same |

So the tester can rely on 0.82 to 1.20 mA (1.0 mA within -18 % and +20 %) from any part at any supply and temperature of the specification. The crossing figures are recorded in the crossings notes.
