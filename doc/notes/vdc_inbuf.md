# vdc_inbuf

The input buffers turn EN and the four static TRIM pins into true and complement signals at VDDH level, using two thick-oxide inverters on each pin. EN's inverters are twice as wide (2/0.5 NMOS, 4/0.5 PMOS) because ENH and ENHB reach every block. ENL, the enable of the controller's clear, comes from one g5v0d10v5 inverter powered from VDDL and driven by ENHB. Its gate takes the full 0 to VDDH swing, which thick oxide allows, and its output swings 0 to VDDL. ENL is also low while VOUT is still rising, so the controller stays cleared during start-up.

## Results

Block bench benches/block/test_inbuf.sp checks every output against EN = 1 with TRIM = 1010 and EN = 0 with TRIM = 0101, at VDDH 3.0 and 5.5 V and VDDL 1.62 and 1.98 V. There were no failures at tt, slow or fast. A copy with one trim inverter miswired gave 8 failures.

| Corner | VDDH current | VDDL current |
|---|---|---|
| tt, 27 C | 50 to 124 pA | 2 to 5 pA |
| slow, -40 C | 30 to 75 pA | 2 pA |
| fast, 125 C | 5.3 to 13 nA | up to 0.7 nA |
