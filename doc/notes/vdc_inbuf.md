# vdc_inbuf

The input buffers turn EN and the four static TRIM pins into true and complement signals at VDDH level, using two thick-oxide inverters on each pin. EN's inverters are twice as wide (2/0.5 NMOS, 4/0.5 PMOS) because ENH and ENHB reach every block. ENL, the enable of the controller's clear, comes from one g5v0d10v5 inverter powered from VDDL and driven by ENHB. Its gate takes the full 0 to VDDH swing, which thick oxide allows, and its output swings 0 to VDDL. ENL is also low while VOUT is still rising, so the controller stays cleared during start-up.

EN has a weak pull-down, so an open pin turns the converter off. It is a stack of six 0.42/20 um NMOS with their gates on VDDH. A pin driven high sinks 0.4 to 4.1 uA into it, depending on corner and supply (table below), so a driver with 1 kOhm of source resistance loses less than 5 mV. An open pin sits a few nV above VSS, and with 100 nA of pad leakage from VDDH it still stays below 0.25 V. Note that a pin tied to VDDH draws this current from VDDH, which the `iq` bench counts. `signoff sim signoff/vdc.toml iq --corner tt` on commit 7f67fff gave 52.70 uA against 50.57 uA before the pull-down (schematic, limit 60 uA).

Open TRIM pins read code 8 (TRIM3 high, TRIM2 to TRIM0 low), the middle of the trim range and the code at which the untrimmed benches run (1.742 V at tt). A production part whose pins are left open therefore starts inside the window, and a fuse to the opposite rail sets a bit. A copy of the EN pull-down on each pin would cost up to four times the EN figure, so the TRIM pins use weak mirrored pulls and keepers instead:

- one bias of about 60 nA, a stack of four 0.42/20 um PMOS with their gates on VSS, running from VDDL into a 0.84/20 um diode, so it does not follow VDDH.
- on TRIM0 to TRIM2, a pull-down of about 30 nA (0.42/20 um NMOS mirrored from that diode) and a keeper (0.42/8 um NMOS) gated by the pin's own inverted output TnB. The keeper holds a low pin firmly, against pad leakage too, and turns off as soon as the pin is driven high.
- on TRIM3, a pull-up of about 30 nA. A 0.42/20 um NMOS mirrored from the bias draws its current from a 0.42/20 um PMOS diode on VDDH (node tbias_up), and a 0.42/20 um PMOS mirrors it onto the pin. The keeper is a 0.42/8 um PMOS from VDDH gated by T3B, so it holds a high pin and turns off as soon as the pin is driven low.

Each pin also carries a 10 x 10 um MIM capacitor (about 200 fF) to the rail that it rests on, VSS for TRIM0 to TRIM2 and VDDH for TRIM3. The bias is off until VOUT comes up, so during the VDDH ramp only the keeper holds an open pin, and the keeper only turns on once the pin's inverter has set its gate. Without the capacitor, the gate of the first inverter couples the pin to about half of VDDH before that happens. TRIM3's capacitor goes to VDDH, so its open pin follows the supply up instead.

A pin tied against its pull costs its mirrored current, and a pin tied the other way or left open costs nothing. The PMOS diode of the pull-up costs another 23 to 56 nA from VDDH at every code. The worst code is 7, with TRIM3 tied low and the other three pins tied high, at 117 to 261 nA from VDDH in the block bench. Code 8, the open code, costs only the diode. The bias costs about 60 nA from VOUT in every case. Note that on the macro the bias runs from VOUT, so it follows the tap. At code 0 (about 1.54 V at tt) TRIM3 tied low draws only 13 to 45 nA, and at code 15 (about 1.97 V at tt) each of TRIM0 to TRIM2 tied high draws 39 to 61 nA.

During the trim search the pins are driven by the tester, which must overcome a keeper while the pin moves away from its default. In a DC sweep of TRIM0 at 5.5 V (scratch deck on commit cc93e6f, schematic) the pin drew at most 24 uA at tt and 38 uA at ff and -40 C, just below the trip point. TRIM3 swept down from VDDH against its PMOS keeper draws at most 13.4 uA (ff, -40 C, 5.5 V, block bench). A 1 kOhm driver therefore loses at most 40 mV.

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

The same bench also covers the open TRIM pins. It drives TRIM0 high and reads the pin current and the bias current from VDDL (held at 1.8 V), and leaves TRIM0 open, without and with 5 nA of leakage from VDDH, which is below the weakest pull-down. It does the same for TRIM3 the other way round. TRIM3 is swept down from VDDH through 1 kOhm against its keeper, driven low to read the pull-up current and the rest of the VDDH current (the pull-up's diode), and left open, without and with 5 nA of leakage to VSS. Then every code from 0 to 15 is tied in turn, and the bench reads the code back and the VDDH current of the block together with the current of the pins tied high. A second copy of the block ramps VDDH from 0 V in 10 us with every TRIM pin open and VDDL at 0 V, as before VOUT is up. In that copy TRIM0 has 55 MOhm to VDDH and TRIM3 has 55 MOhm to VSS (100 nA at 5.5 V). A failure is counted where a pin tied against its pull draws 200 nA or more, an open pin does not read its default, a tied code reads back wrong or costs 500 nA or more, TRIM3's edges fall outside 0.3 to 0.7 VDDH, or a trim bit is not at its default after the ramp.

The figures below are from that bench on commit 1e786fa (schematic, run from a scratch folder as above), with no failures at any of the five settings. The TRIM0 columns are the same as on commit cc93e6f.

| Corner | TRIM0 tied high, 3.0 / 5.5 V | Bias from VDDL | Leaky TRIM0 during the ramp, 3.0 / 5.5 V | Open TRIM1 during the ramp, 5.5 V |
|---|---|---|---|---|
| tt, 27 C | 32.6 / 34.4 nA | 58.6 nA | 0.139 / 0.086 V | 0.019 V |
| slow, -40 C | 23.2 / 24.8 nA | 51.2 nA | 0.186 / 0.108 V | 0.019 V |
| fast, 125 C | 42.6 / 44.4 nA | 67.5 nA | 0.076 / 0.054 V | 0.016 V |
| ss, 125 C | 26.6 / 28.3 nA | 49.4 nA | 0.082 / 0.055 V | 0.014 V |
| ff, -40 C | 44.9 / 47.0 nA | 73.0 nA | 0.196 / 0.114 V | 0.022 V |

| Corner | TRIM3 tied low, 3.0 / 5.5 V | Pull-up diode from VDDH, 3.0 / 5.5 V | Leaky TRIM3 below VDDH during the ramp, 3.0 / 5.5 V | Peak keeper current, 5.5 V |
|---|---|---|---|---|
| tt, 27 C | 34.4 / 37.5 nA | 32.5 / 33.1 nA | 0.136 / 0.086 V | 8.6 uA |
| slow, -40 C | 24.9 / 28.2 nA | 23.1 / 23.6 nA | 0.156 / 0.096 V | 10.2 uA |
| fast, 125 C | 45.6 / 67.7 nA | 47.8 / 56.2 nA | 0.104 / 0.072 V | 7.6 uA |
| ss, 125 C | 28.0 / 30.6 nA | 27.4 / 29.2 nA | 0.101 / 0.070 V | 5.9 uA |
| ff, -40 C | 48.8 / 75.0 nA | 44.7 / 45.4 nA | 0.173 / 0.107 V | 13.4 uA |

At fast and ff the pull-up carries up to 1.65 times the diode current at 5.5 V, because its drain sits a whole supply below its source while the diode's sits one gate voltage below. An open TRIM0 sits below 1 mV and an open TRIM3 within 2 mV of VDDH at every setting, also with the 5 nA of leakage. TRIM0 trips within 40 mV of EN, TRIM3 falling trips within 1 mV of TRIM0 rising, and the 10 to 90 % edges of both stay inside 0.3 to 0.7 VDDH with the keepers in place. The bench's ramp takes 10 us. A scratch deck on commit 1e786fa ramped VDDH to 5.5 V in 1 ms with every TRIM pin open and no leakage (tt, fast and ff, schematic), and every open pin stayed within 15 mV of its rail.

The VDDH current with every code tied, the block's own current and the pins tied high together, is below.

| Corner | Code 8, 3.0 / 5.5 V | Code 7 (the largest), 3.0 / 5.5 V |
|---|---|---|
| tt, 27 C | 32.5 / 33.1 nA | 165 / 174 nA |
| slow, -40 C | 23.1 / 23.6 nA | 117 / 126 nA |
| fast, 125 C | 47.8 / 56.2 nA | 221 / 257 nA |
| ss, 125 C | 27.4 / 29.2 nA | 135 / 145 nA |
| ff, -40 C | 44.7 / 45.4 nA | 228 / 261 nA |

On the whole macro, benches/trim_open.sp runs four copies from the same 10 us supply ramp with no load: every TRIM pin open, every pin tied low, every pin tied high, and the pins tied to code 8. Each tied pin has its own source, so the bench reads the pin currents. At every corner the open pins read code 8 from 10 us after the ramp on, VOUT sits inside the window, and the open part draws the same VDDH current as the one tied to code 8 (rows trim_open_bits, trim_open_vout, trim_open_current, trim_low_pins and trim_high_pins).

| Corner | VOUT, pins open | VDDH current, pins open | Open less code 8 tied | Four pins tied low | Four pins tied high |
|---|---|---|---|---|---|
| tt, 5.0 V, 27 C | 1.742 V | 52.68 uA | 0 uA | 0.020 uA | 0.139 uA |
| slow, 3.0 V, -40 C | 1.794 V | 31.86 uA | 0 uA | 0.013 uA | 0.116 uA |
| fast, 5.5 V, 125 C | 1.778 V | 96.92 uA | 0 uA | 0.045 uA | 0.184 uA |

These are `signoff sim signoff/vdc.toml trim_open --corner NAME` on commit 1e786fa (schematic, extracted core). Halving the 100 ns step at tt left every printed figure unchanged. The iq bench, with TRIM3 tied high, read 52.681 uA at tt on the same commit, against 52.682 uA on commit cc93e6f, because the pull-up's diode takes the place of TRIM3's old pull-down.

Block bench benches/block/test_inbuf.sp checks every output against EN = 1 with TRIM = 1010 and EN = 0 with TRIM = 0101, at VDDH 3.0 and 5.5 V and VDDL 1.62 and 1.98 V. There were no failures at tt, slow or fast, on commits 7f67fff, cc93e6f and 1e786fa. A copy with one trim inverter miswired gave 8 failures.

| Corner | VDDH current | VDDL current |
|---|---|---|
| tt, 27 C | 21 to 98 nA | 38 to 84 nA |
| slow, -40 C | 14 to 76 nA | 29 to 79 nA |
| fast, 125 C | 36 to 157 nA | 47 to 91 nA |

These are from commit 1e786fa. The VDDL current is the trim bias, which rises with VDDL from 1.62 to 1.98 V. The VDDH current is the pull-up's diode, which follows the same bias, plus TRIM3's pull-up in the 0101 case (before commit 1e786fa, 50 to 124 pA at tt).

## Design failures met

### Open EN drew up to 1 mA

The first cut had no pull-down on EN. An open pin could rest anywhere, and near mid-rail both devices of the first inverter conduct, which costs 0.96 mA at 5.5 V and tt. The converter's state was undefined as well. The pull-down stack above fixes both.

### Open TRIM pins had no level

Up to commit a39e852 the TRIM pins had no pull-down, on the view that they are always tied. A fused trim leaves pins open, though, and an open pin could rest near mid-rail. There it draws crowbar current through the first inverter (the peak crowbar column above), and the tap select of vdc_out sees an undefined bit, so adjacent taps can short. The pulls, the keepers and the pin capacitors above fix this.

We tried and dropped two cheaper biases on trial circuits at tt:

- a stack of five 0.42/20 um NMOS from the pin with their gates on VDDL. It draws 165 nA at tt and 338 nA at ff and -40 C for each pin tied high, too much for four pins.
- NMOS stacks gated by VDDL in place of the PMOS stack of the bias. The diode lifts their sources by about 0.7 V, so they run near threshold and the bias spread from 17 pA (slow) to 17 nA (fast).

Without the pin capacitor, the 5.5 V ramp at tt coupled an open TRIM1 up to 1.23 V, close to its trip point, before the keeper turned on, and TRIM0 with 55 MOhm to VDDH followed VDDH all the way up.

### Open TRIM pins read code 0

Up to commit 50a08c9 every TRIM pin had a pull-down, so a part whose pins were left open ran at code 0, the lowest tap. VOUT then settled at 1.537 V (tt), 1.583 V (slow) and 1.569 V (fast) in the trim_open bench on commit cc93e6f, below the window, so an unfused part was not usable. TRIM3 now has the pull-up, the PMOS keeper and the capacitor to VDDH described above, and open pins read code 8.
