# vdc_inbuf

The input buffers turn EN and the four static TRIM pins into true and complement signals at VDDH level, using two thick-oxide inverters on each pin. EN's inverters are twice as wide (2/0.5 NMOS, 4/0.5 PMOS) because ENH and ENHB reach every block. ENL, the enable of the controller's clear, comes from one g5v0d10v5 inverter powered from VDDL and driven by ENHB. Its gate takes the full 0 to VDDH swing, which thick oxide allows, and its output swings 0 to VDDL. ENL is also low while VOUT is still rising, so the controller stays cleared during start-up.

EN has a weak pull-down, so an open pin turns the converter off. It is a stack of six 0.42/20 um NMOS with their gates on VDDH. A pin driven high sinks 0.4 to 4.1 uA into it, depending on corner and supply (table below), so a driver with 1 kOhm of source resistance loses less than 5 mV. An open pin sits a few nV above VSS, and with 100 nA of pad leakage from VDDH it still stays below 0.25 V. Note that a pin tied to VDDH draws this current from VDDH, which the `iq` bench counts. `signoff sim signoff/vdc.toml iq --corner tt` on commit 7f67fff gave 52.70 uA against 50.57 uA before the pull-down (schematic, limit 60 uA).

An open TRIM pin reads low, because a fused trim leaves the pins that should read 0 open. A copy of the EN pull-down on each pin would cost up to four times the EN figure from VDDH, so the TRIM pins use two weaker parts instead:

- a pull-down of about 30 nA on each pin (0.42/20 um NMOS), mirrored from one bias of about 60 nA. That bias is a stack of four 0.42/20 um PMOS with their gates on VSS, running from VDDL into a 0.84/20 um diode, so it does not follow VDDH.
- a keeper on each pin (0.42/8 um NMOS) gated by the pin's own inverted output TnB. It holds a low pin firmly, against pad leakage too, and turns off as soon as the pin is driven high.

Each pin also carries a 10 x 10 um MIM capacitor (about 200 fF) to VSS. The bias is off until VOUT comes up, so during the VDDH ramp only the keeper holds an open pin, and the keeper only turns on once TnB rises. Without the capacitor, the gate of the first inverter's PMOS couples the pin up to about half of VDDH before that happens.

A pin tied to VDDH therefore costs its pull-down current, and a pin tied to VSS or left open costs nothing. That current is 23 to 47 nA in the block bench with VDDL at 1.8 V, and 39 to 61 nA on the macro with every pin high, where VOUT sits at the top tap (about 1.97 V at tt by the tap ratio) and lifts the bias. The bias costs about 60 nA from VOUT in every case. During the trim search the pins are driven by the tester, which must overcome the keeper while the pin rises. In a DC sweep of TRIM0 at 5.5 V (scratch deck on commit cc93e6f, schematic) the pin drew at most 24 uA at tt and 38 uA at ff and -40 C, just below the trip point, so a 1 kOhm driver loses at most 40 mV.

## Input levels

Each input is a plain CMOS inverter on VDDH, so the trip point follows the supply, from about 1.35 V at 3.0 V to about 2.7 V at 5.5 V. The input levels are therefore given against VDDH:

| Input | VIL | VIH |
|---|---|---|
| EN, TRIM0 to TRIM3 | 0.3 VDDH | 0.7 VDDH |

A pin between VIL and VIH draws crowbar current through the first inverter, up to 1.24 mA at 5.5 V (ff, -40 C). A pin that rests there is a fault of the driver, and an open EN no longer can.

## Results

Block bench benches/block/inbuf_trip.sp sweeps EN and TRIM0 through 1 kOhm at VDDH 3.0 and 5.5 V and reads where ENH and T0 cross 10 %, 50 % and 90 % of VDDH. It then drives EN high and reads the pull-down current, and leaves EN open, without and with 100 nA of leakage from VDDH. It counts a failure where an edge falls outside 0.3 to 0.7 VDDH or an open pin does not read low. The figures are from that bench on the schematic (run from a scratch folder with the corner's model header and .temp changed, on commit 7f67fff), with no failures at any of the five settings.

| Corner | EN trip at 3.0 V | EN trip at 5.5 V | 10 to 90 % edges, 5.5 V | Pull-down current, 3.0 / 5.5 V | Peak crowbar at 5.5 V |
|---|---|---|---|---|---|
| tt, 27 C | 1.373 V | 2.646 V | 2.567 to 2.704 V | 0.63 / 2.60 uA | 0.96 mA |
| slow, -40 C | 1.357 V | 2.633 V | 2.592 to 2.672 V | 0.72 / 3.09 uA | 0.98 mA |
| fast, 125 C | 1.412 V | 2.707 V | 2.527 to 2.797 V | 0.52 / 2.03 uA | 0.90 mA |
| ss, 125 C | 1.418 V | 2.688 V | 2.617 to 2.753 V | 0.39 / 1.56 uA | 0.75 mA |
| ff, -40 C | 1.349 V | 2.655 V | 2.553 to 2.718 V | 0.99 / 4.13 uA | 1.24 mA |

TRIM0 trips within 40 mV of EN at every setting. With EN open, VDDH draws 50 pA at tt and 13 nA at fast and 5.5 V.

The same bench also covers the open TRIM pins. It drives TRIM0 high and reads the pin current and the bias current from VDDL (held at 1.8 V), and leaves TRIM0 open, without and with 5 nA of leakage from VDDH, which is below the weakest pull-down. A second copy of the block then ramps VDDH from 0 V in 10 us with every TRIM pin open and VDDL at 0 V, as before VOUT is up, and TRIM0 has 55 MOhm to VDDH (100 nA at 5.5 V). A failure is counted where a pin tied high draws 200 nA or more, an open pin does not read low, or a trim bit is high after the ramp. The figures below are from that bench on commit cc93e6f (schematic, run from a scratch folder as above), with no failures at any of the five settings.

| Corner | TRIM0 tied high, 3.0 / 5.5 V | Bias from VDDL | Leaky TRIM0 during the ramp, 3.0 / 5.5 V | Open TRIM1 during the ramp, 5.5 V |
|---|---|---|---|---|
| tt, 27 C | 32.6 / 34.4 nA | 58.6 nA | 0.139 / 0.086 V | 0.019 V |
| slow, -40 C | 23.2 / 24.8 nA | 51.2 nA | 0.186 / 0.108 V | 0.019 V |
| fast, 125 C | 42.6 / 44.4 nA | 67.5 nA | 0.076 / 0.054 V | 0.016 V |
| ss, 125 C | 26.6 / 28.3 nA | 49.4 nA | 0.082 / 0.055 V | 0.014 V |
| ff, -40 C | 44.9 / 47.0 nA | 73.0 nA | 0.196 / 0.114 V | 0.022 V |

An open TRIM0 sits below 1 mV at every setting, also with the 5 nA of leakage, and TRIM0 still trips within 40 mV of EN with the keeper in place.

On the whole macro, benches/trim_open.sp runs three copies from the same 10 us supply ramp with no load: every TRIM pin open, every pin tied low, and every pin tied high through its own source. At every corner the open pins read code 0 and draw the same VDDH current as pins tied low. VOUT then sits at the lowest tap, below the window, so an unfused part is not usable (row trim_open_vout, listed in signoff/pending).

| Corner | VOUT, pins open | VDDH current, pins open | Open less tied low | Four pins tied high |
|---|---|---|---|---|
| tt, 5.0 V, 27 C | 1.537 V | 51.33 uA | 0 uA | 0.186 uA |
| slow, 3.0 V, -40 C | 1.583 V | 30.56 uA | 0 uA | 0.154 uA |
| fast, 5.5 V, 125 C | 1.569 V | 95.35 uA | 0 uA | 0.245 uA |

These are `signoff sim signoff/vdc.toml trim_open --corner NAME` on commit cc93e6f (schematic, extracted core). The iq bench, with TRIM3 tied high, read 52.682 uA at tt on the same commit, against 52.596 uA in the CI run of commit e041be3.

Block bench benches/block/test_inbuf.sp checks every output against EN = 1 with TRIM = 1010 and EN = 0 with TRIM = 0101, at VDDH 3.0 and 5.5 V and VDDL 1.62 and 1.98 V. There were no failures at tt, slow or fast, on commit 7f67fff and again on commit cc93e6f. A copy with one trim inverter miswired gave 8 failures.

| Corner | VDDH current | VDDL current |
|---|---|---|
| tt, 27 C | 50 to 124 pA | 38 to 84 nA |
| slow, -40 C | 30 to 75 pA | 29 to 79 nA |
| fast, 125 C | 5.3 to 13 nA | 47 to 91 nA |

The VDDH currents are from commit 7f67fff and were the same on commit cc93e6f. The VDDL current is now the trim pull-down bias, which rises with VDDL from 1.62 to 1.98 V (commit cc93e6f, before it 2 to 5 pA at tt).

## Design failures met

### Open EN drew up to 1 mA

The first cut had no pull-down on EN. An open pin could rest anywhere, and near mid-rail both devices of the first inverter conduct, which costs 0.96 mA at 5.5 V and tt. The converter's state was undefined as well. The pull-down stack above fixes both.

### Open TRIM pins had no level

Up to commit a39e852 the TRIM pins had no pull-down, on the view that they are always tied. A fused trim leaves pins open, though, and an open pin could rest near mid-rail. There it draws crowbar current through the first inverter (the peak crowbar column above), and the tap select of vdc_out sees an undefined bit, so adjacent taps can short. The pull-down, the keeper and the pin capacitor above fix this.

We tried and dropped two cheaper biases on trial circuits at tt:

- a stack of five 0.42/20 um NMOS from the pin with their gates on VDDL. It draws 165 nA at tt and 338 nA at ff and -40 C for each pin tied high, too much for four pins.
- NMOS stacks gated by VDDL in place of the PMOS stack of the bias. The diode lifts their sources by about 0.7 V, so they run near threshold and the bias spread from 17 pA (slow) to 17 nA (fast).

Without the pin capacitor, the 5.5 V ramp at tt coupled an open TRIM1 up to 1.23 V, close to its trip point, before the keeper turned on, and TRIM0 with 55 MOhm to VDDH followed VDDH all the way up.
