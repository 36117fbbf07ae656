# vdc_testmux

The mux is two transmission gates into MUXO, which drives only the gate of the test buffer's input device. SEL low puts VREF (2.2 to 2.6 V) on MUXO and SEL high puts VFB (about 1.5 V) there. Every switch is 1/0.5 um, which is plenty for a gate load and keeps the charge small.

| Switch | Gate | Body | Why |
|---|---|---|---|
| VREF PMOS | SEL | VDDH | VSG is VREF, enough at every corner |
| VREF NMOS | SELB | VSS | helps at high VDDH only |
| VFB PMOS | SELB | MUXO | see below |
| VFB NMOS | SEL | VSS | only 1.5 V of gate drive at VDDH = 3.0 V |

The VFB PMOS would hardly open with its well on VDDH, because 1.5 to 4 V of back bias raise its threshold above the 1.5 V of VSG. Its well is tied to MUXO rather than to VFB. When VFB is selected MUXO equals VFB, so there is no body effect. When VREF is selected the well sits at VREF, above both of its p+ regions, so no junction is forward biased. A well tied to VFB would instead forward-bias the MUXO-side junction by about 1 V and pull VREF into VFB.

## Results

Block bench benches/block/test_testmux.sp, with the real vdc_testbuf as the load and VREF and VFB fed through 200 kOhm with 1 pF and 50 kOhm with 0.5 pF.

| Corner, VDDH, VREF, VFB | Settled error on MUXO | Static shift of VREF, VFB | MUXO within 1 mV of VFB |
|---|---|---|---|
| tt, 5.0 V, 2.4 V, 1.5 V | under 1 uV | -1 uV, 0 | 0.19 us |
| slow, 3.0 V, 2.6 V, 1.3 V | 1 uV | -2 uV, 0 | 0.20 us |
| slow, 5.5 V, 2.6 V, 1.3 V | 1 uV | -1 uV, 0 | 0.20 us |
| fast, 5.5 V, 2.6 V, 1.3 V | under 1 uV | -5 uV, -1 uV | 5.3 us |
| fast, 3.0 V, 2.6 V, 1.3 V | under 1 uV | -6 uV, -1 uV | 5.4 us |

At fast, MUXO follows the buffer's input capacitance while ATEST slews 1.3 V on 50 pF, which sets the 5 us.

Note that each select edge shares charge between MUXO and the newly selected node. MUXO carries about 0.15 pF, mostly the input device's gate, so a change from VREF to VFB delivers 120 to 180 fC into VFB. The bench shows this as a glitch of up to 360 mV on 0.5 pF of VFB and up to 205 mV on the 1 pF of VREF, which recovers within the node's own time constant (well under 1 us here). Charge injection alone is about 1 mV. The loop and the reference will see this kick in test mode, so the macro bench should settle before it reads VOUT after a select change.
