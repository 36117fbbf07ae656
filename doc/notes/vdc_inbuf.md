# vdc_inbuf

The input buffers turn EN and the four static TRIM pins into true and complement signals at VDDH level, using two thick-oxide inverters on each pin. EN's inverters are twice as wide (2/0.5 NMOS, 4/0.5 PMOS) because ENH and ENHB reach every block. ENL, the enable of the controller's clear, comes from one g5v0d10v5 inverter powered from VDDL and driven by ENHB. Its gate takes the full 0 to VDDH swing, which thick oxide allows, and its output swings 0 to VDDL. ENL is also low while VOUT is still rising, so the controller stays cleared during start-up.

EN has a weak pull-down, so an open pin turns the converter off. It is a stack of six 0.42/20 um NMOS with their gates on VDDH. A pin driven high sinks 0.4 to 4.1 uA into it, depending on corner and supply (table below), so a driver with 1 kOhm of source resistance loses less than 5 mV. An open pin sits a few nV above VSS, and with 100 nA of pad leakage from VDDH it still stays below 0.25 V. Note that a pin tied to VDDH draws this current from VDDH, which the `iq` bench counts. `signoff sim signoff/vdc.toml iq --corner tt` on commit 7f67fff gave 52.70 uA against 50.57 uA before the pull-down (schematic, limit 60 uA).

The TRIM pins get no pull-down. They are static and tied to VSS or VDDH on the chip, so they never float in use, and a pull-down would draw its current from VDDH on every pin tied high (up to four times the EN figure). During the trim search they are driven by the tester.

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

Block bench benches/block/test_inbuf.sp checks every output against EN = 1 with TRIM = 1010 and EN = 0 with TRIM = 0101, at VDDH 3.0 and 5.5 V and VDDL 1.62 and 1.98 V. There were no failures at tt, slow or fast. A copy with one trim inverter miswired gave 8 failures.

| Corner | VDDH current | VDDL current |
|---|---|---|
| tt, 27 C | 50 to 124 pA | 2 to 5 pA |
| slow, -40 C | 30 to 75 pA | 2 pA |
| fast, 125 C | 5.3 to 13 nA | up to 0.7 nA |

## Design failures met

### Open EN drew up to 1 mA

The first cut had no pull-down on EN. An open pin could rest anywhere, and near mid-rail both devices of the first inverter conduct, which costs 0.96 mA at 5.5 V and tt. The converter's state was undefined as well. The pull-down stack above fixes both.
