# vdc_testmux

The mux is two transmission gates into MUXO, which drives only the gate of the test buffer's input device. SEL low puts VREF (2.2 to 2.6 V) on MUXO and SEL high puts VFB (about 1.5 V) there. Every switch is 1/0.5 um, which is plenty for a gate load and keeps the charge small.

| Switch | Gate | Body | Why |
|---|---|---|---|
| VREF PMOS | SEL | VDDH | VSG is VREF, enough at every corner |
| VREF NMOS | SELB | VSS | helps at high VDDH only |
| VFB PMOS | SELB | own well, see below | see below |
| VFB NMOS | SEL | VSS | only 1.5 V of gate drive at VDDH = 3.0 V |

The VFB PMOS would hardly open with its well on VDDH, because 1.5 to 4 V of back bias raise its threshold above the 1.5 V of VSG. It therefore sits in its own well, which three small PMOS switches (1/0.5 um, bodies on the same well) tie to the right node:

| Switch | Connects the well to | On when |
|---|---|---|
| xwell_sel | MUXO | VFB is selected (SELB low), so there is no body effect |
| xwell_muxo | MUXO | MUXO is a threshold above VFB, which is the normal VREF-selected state |
| xwell_fb | VFB | VFB is a threshold above MUXO |

The last two form a maximum selector, so the well follows the higher of VFB and MUXO and neither p+ region can forward-bias into it. Between the two thresholds the well floats at the level it last had, which is above both.

The first cut had the well tied to MUXO. That was fine in steady state, but when EN falls the core pulls VREF to 0 V, MUXO follows through the VREF switch, and VFB stays up for tens of microseconds on the 200 pF of VOUT. The VFB p+ then forward-biased into the well by 0.91 V with a 56 uA peak (1.5 pC). That p+ is the emitter of a vertical PNP into the substrate, so the well now follows VFB instead. The `en_fall` bench prints the largest forward bias of either p+ region from the first EN fall to the end of a lasting disable (row en_fall_junction, at most 0.3 V).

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
