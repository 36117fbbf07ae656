# vdc_ls

Each controller output reaches the VDDH domain through one vdc_ls. A cross-coupled shifter was not used, because it keeps whatever state it held while VDDL was down. Instead, a weak PMOS pull-up holds the inverted node high, and a series NMOS stack pulls it low only when IN, VDDL and ENH are all high. Two inverters follow, so OUT is IN and ENH, and OUTB is its complement.

| Device | W/L (um) | Reason |
|---|---|---|
| pull-up, two in series | 0.42/20 each | 0.6 to 2.9 uA at VDDH 3.0 to 5.5 V |
| pull-down stack (IN, VDDL, ENH) | 2/0.5 each | overrides the pull-up at VDDL = 1.62 V, slow and cold |
| hold PMOS on ENH | 1/0.5 | keeps the node high while disabled |
| output inverters | 1/0.5 and 2/0.5 | drive the mux gates, the buffer enables or the sink switch |

The pull-up only draws current while OUT is high, which happens only in test mode. With IN low, or ENH low, the cell draws leakage only. The VDDL device in the stack keeps OUT low while VDDL is below about 0.9 V, even if IN follows VDDL up.

## Results

Block bench benches/block/test_ls.sp, at VDDH 3.0 and 5.5 V and VDDL 1.62 and 1.98 V.

| Corner | Trip point of IN | Supply current, IN low | Supply current, IN high | VDDL at which OUT rises with IN = VDDL |
|---|---|---|---|---|
| tt, 27 C | 0.74 to 0.81 V | 17 to 38 pA | 0.61 to 2.54 uA | 0.91 V |
| slow, -40 C | 0.90 to 0.96 V | 9 to 19 pA | 0.67 to 2.92 uA | 1.05 V |
| fast, 125 C | 0.53 to 0.61 V | 2.2 to 5.0 nA | 0.57 to 2.23 uA | 0.73 V |

With ENH low and IN high, OUT stayed at 0 V at every corner. The runs at slow and fast include VDDH 5.5 and 3.0 V, so they also cover the crossings.
