# vdc_testmux

The mux is two transmission gates into MUXO, which drives only the gate of the test buffer's input device. SEL low puts VREF (2.2 to 2.6 V) on MUXO and SEL high puts VFB (about 1.5 V) there. Every switch is 1/0.5 um, which is plenty for a gate load and keeps the charge small.

| Switch | Gate | Body | Why |
|---|---|---|---|
| VREF PMOS | SEL | VDDH | VSG is VREF, enough at every corner |
| VREF NMOS | SELB | VSS | helps at high VDDH only |
| VFB PMOS | SELB | own well, see below | see below |
| VFB NMOS | SEL | VSS | only 1.5 V of gate drive at VDDH = 3.0 V |

The VFB PMOS would hardly open with its well on VDDH while it conducts, because 1.5 to 4 V of back bias raise its threshold above the 1.5 V of VSG. It therefore sits in its own well, which two small PMOS switches move with the select:

| Switch | Connects the well to | On when |
|---|---|---|
| xwell_sel (1/0.5 um) | MUXO | VFB is selected (SELB low), so there is no body effect |
| xwell_hi (1/4 um) | VDDH | VREF is selected or the macro is disabled (SEL low) |

With SEL low the VFB switch is off, so its threshold does not matter, and a well on VDDH sits above both p+ regions whatever VREF, MUXO and VFB do. The level shifters hold SEL low while EN is low, so this is also the state through a disable. xwell_hi is long because the two switches overlap for an inverter delay when SEL falls.

The first cut had the well tied to MUXO, which was fine in steady state. When EN falls, however, the core pulls VREF to 0 V, MUXO follows through the VREF switch, and VFB stays up for tens of microseconds on the 200 pF of VOUT. In the `en_fall` bench on commit c370199 at fast and 5.5 V the VFB p+ was forward-biased into the well by 0.91 V. That p+ is the emitter of a vertical PNP into the substrate. A maximum selector between VFB and MUXO was tried first. It removed the forward bias at EN fall, but when VREF restarted after a short EN low pulse MUXO ran ahead of the well by 0.30 V at tt and 0.37 V at slow. The MUXO-side switch of the selector is gated by VFB, and VREF ends only about one threshold above VFB, so that switch conducts weakly. With the well on VDDH every p+ region of the switch stays at least 0.70 V reverse-biased through the bench at every corner and supply (row en_fall_junction).

## Results

Block bench benches/block/test_testmux.sp, with the real vdc_testbuf as the load and VREF and VFB fed through 200 kOhm with 1 pF and 50 kOhm with 0.5 pF. The slow row is a copy of the bench with the slow header and parameters.

| Corner, VDDH, VREF, VFB | Settled error on MUXO | Static shift of VREF, VFB | Largest glitch on VREF, VFB | MUXO within 1 mV of VFB |
|---|---|---|---|---|
| tt, 5.0 V, 2.4 V, 1.5 V | under 1 uV | 1 uV, 0 | 235 mV, 403 mV | 6.97 us |
| slow, 3.0 V, 2.6 V, 1.3 V | under 1 uV | -1 uV, 0 | 299 mV, 459 mV | 14.5 us |

With the well on MUXO in the first cut, MUXO settled on VFB within 0.2 us at tt and slow. The switched well slows that to 7 to 15 us and raises the select-edge glitch on VFB from 360 to 460 mV, and the cause is not found yet. It matters only in test mode, after a change to VFB, and the tester must wait the longer time before it reads ATEST.

Note that each select edge shares charge between MUXO and the newly selected node. MUXO carries about 0.15 pF, mostly the input device's gate, and a change from VREF to VFB now draws 220 to 290 fC from VFB. The loop and the reference will see this kick in test mode, so the macro bench should settle before it reads VOUT after a select change.
