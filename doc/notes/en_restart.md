# Restart after EN low

When EN falls, the core stops at once and pulls VREF to 0 V. At slow and 3.0 V it needs about 7 us after EN rises before its bias and VREF are back, and VOUT sags about 40 mV/us on the feedback divider while nothing drives the pass device. So vdc_ea does not stop the loop when EN falls. It keeps regulating on the held reference refh and on a local bias drawn from VOUT, and it parks the pass drive only if EN stays low longer than a ride-through time of 8.6 to 19 us. A short EN low pulse then leaves VOUT within about 30 mV of its regulated value.

## Operation

Every hold in vdc_ea releases on one signal, ok. A copy of the bias charges bias_ok, one inverter pair turns it into ok and ok_b, and EN low resets bias_ok. While ok is low, bias_ok is also held low as long as VREFD is below about a threshold voltage (node ref_low), because the local bias keeps bias_p alive and would otherwise let ok rise before the core is up.

The ride-through timer is the node ride on 1.6 pF. It is charged to VDDH while ok is high and discharged while EN is low by three long NMOS devices in series whose gates sit on VOUT, so the delay does not scale with VDDH. When ride crosses the inverter threshold, park rises and latches ride to 0 V. The local bias (a 330 um res_high_po from VOUT into IBEA, about the core's 2 uA) is on while ok is low and park is not yet high.

| Phase | Bias | amp and PG | Boost paths | refh |
|---|---|---|---|---|
| regulating | core | loop | live | joined to VREFD |
| EN low, before park | local, from VOUT | loop | held off | held on 1 pF |
| EN low after park, and power-up | cut | parked at VDDH | held off | follows VFB |
| EN high, core waking | core, plus local if not parked | loop if not parked | held off | held or following VFB |
| ok rises | core | loop | live | joined to VREFD |

After a park, refh follows VFB through a transmission gate. At ok the loop starts from where VOUT has decayed to, and refh climbs back to VREFD through the divider's megohms over a few microseconds.

At park, PG is pulled up at once, while amp waits for late_b, which ramps down about 1 us later. By then the pass device is off and VOUT is falling on the divider, so amp's 1.5 to 2 V step through the 5.6 pF Miller capacitor no longer lifts VOUT.

### Which node needs which hold

A revised OTA will keep amp, PG, refh, bias_ok and ok_b, and any node that it adds falls into one of these kinds.

| Kind of node | Example | Hold |
|---|---|---|
| gate of a path that pushes current into amp, PG or VOUT when it trips | ov_z (PMOS outputs), uv_m and shunt_g (NMOS outputs) | clamp to the rail that keeps it off, on ok_b or ok, and nothing else |
| node that sets the pass current | amp, PG | left to the loop while riding through, parked at VDDH only when ok is low and the timer has run out (series pair on ok and park_b or late_b) |
| bias mirror node | IBEA, bias_p, follow_p | cut only when EN is low and park is high, so the local bias can feed it |
| reference seen by the OTA or a detector | refh | held on its capacitor while ok is low, following VFB while parked |

A node of the first kind that is released early fights the park on amp, which is the fault described below. A node of the second kind that is moved while riding through shifts the pass current, and VOUT follows at up to 100 mV/us.

## Results

The final figures are from the CI run of commit d7837e1, with the reworked undervoltage boost of doc/notes/vdc_ea.md and the p+ divider clamp (schematic with the extracted core). Each row covers 3.0 and 5.5 V, and the worse of the two is given.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| en_fall_vout (300 ns pulse) | at least 1.62 V | 1.7020 V | 1.7627 V | 1.7314 V |
| en_fall_peak | at most 1.98 V | 1.7506 V | 1.8161 V | 1.7906 V |
| en_fall_shunt | at most 10 uA | 0.035 uA | 0.0009 uA | 0.053 uA |
| en_fall_junction | at most 0.3 V | 0.978 V | 1.082 V | 0.807 V |
| en_fall_lift | at most 20 mV | 3.7 mV | 4.6 mV | 15.5 mV |
| en_restart_vout (3 us pulse) | at least 1.62 V | 1.7050 V | 1.7631 V | 1.7260 V |
| en_restart_peak (3 us and 30 us) | at most 1.98 V | 1.7524 V | 1.8168 V | 1.7907 V |
| en_restart_shunt (3 us and 30 us) | at most 10 uA | 0.035 uA | 0.0009 uA | 0.34 uA |

The junction figure is the divider clamp's (see below). Every other p+ in a signal well stays reverse-biased.

On commit e134bde, with the undervoltage boost of commit a39e852, `signoff sim` of the same benches gave en_fall_vout 1.714 V (tt), 1.767 V (slow) and 1.746 V (fast), a junction of 0 V with the NMOS clamp, and en_restart_shunt of 1394 uA (tt), 2016 uA (slow) and 413 uA (fast) after the 30 us pulse, where VOUT had decayed to between 0.90 V (fast, 3.0 V) and 1.47 V (slow, 5.5 V) when EN rose. The same run met startup, startup_peak, startup_final, enable_peak and enable_vref_peak at every corner, and iq read 52.72 uA at tt against 52.60 uA for the vdc_ea of commit a39e852 in the same deck.

The ride-through time, read from park in hand runs of the 30 us pulse on the same netlist, is 8.6 us at fast and 3.0 V and 19.2 us at slow and 5.5 V. In hand runs of the 300 ns pulse on the netlist just before commit 859ba00, which had the same timer, ok rose 1.0 us (fast, 5.5 V) to 7.9 us (slow, 3.0 V) after EN.

## Design failures met on the way

### Holds released at two thresholds

The uv_m and shunt_g holds were released through ok_b when bias_ok reached about 1 V, while the amp, PG and ov_z holds waited until bias_ok was a PMOS threshold below VDDH. The undervoltage boost therefore charged uv_m against the amp hold and emptied it into amp at release. At tt and 5.5 V on commit a39e852, a 300 ns EN low pulse took VOUT from 1.630 to 2.024 V and the shunt drew 1413 uA. Every hold now switches on ok.

### VOUT sag while the core wakes

With one release signal alone, VOUT still sagged through the pulse and the core's wake-up, because amp and PG were parked at VDDH as soon as EN fell. At slow and 3.0 V the core took about 6.5 us to restart, and VOUT fell from 1.847 to 1.554 V before the loop came back. We tried four ways of carrying the pass current through. The figures are hand runs of the en_fall deck's 300 ns pulse on the working netlist, with ngbehavior=hsa.

| Step | tt, 5.5 V | slow, 3.0 V | Note |
|---|---|---|---|
| commit a39e852 | 1.630 to 2.024 V, 1413 uA | 1.463 to 1.877 V | |
| amp and PG left where they were, no bias | 1.671 to 1.916 V, 381 uA | 1.775 to 1.914 V | the follower keeps discharging PG once its pull-up stops, and PG fell 80 mV |
| amp to VDDH, PG left where it was | 1.639 to 2.024 V, 1411 uA | 1.498 to 2.034 V, 1266 uA | the follower's gate capacitance lifted PG by 0.1 V and turned the pass device off |
| local bias from a PMOS on VOUT | 1.719 to 1.817 V | 1.766 to 1.825 V | IBEA sat at 0.70 V against the core's 0.87 V at tt |
| local bias from a 470 um resistor | 1.728 to 1.749 V | 1.775 to 1.804 V | kept |

A first version of the disable section shared one series PMOS between bias_p and follow_p, which shorted the two nodes while EN was low and let refh drift 70 mV through the OTA's input devices. They now have a series device each.

At fast the 470 um resistor left IBEA at 0.735 V against 0.794 V, and with less bias the OTA let VFB rise 16 mV above refh while EN was low (en_fall_lift 21.1 mV at 5.5 V, `signoff sim` on commit 859ba00). At 330 um the rise in a hand run at fast and 5.5 V is 5.6 mV, and VOUT at slow and 3.0 V sits 6 mV lower while riding through.

### Miller lift when the pass drive parks

EN falling pulled amp to VDDH at once, and through the Miller capacitor that lifted VOUT by 53 mV (1.794 to 1.847 V at slow and 3.0 V on commit a39e852). Riding through removes the step at the EN edge. Parking amp and PG together at the end of the ride-through time still lifted VOUT by 40.5 mV at tt and 51.6 mV at slow, both at 5.5 V. With amp waiting for late_b the lift is the figure of row en_fall_lift.

### Restart after a lasting disable fires the shunt

After 30 us of EN low the pass drive is parked and VOUT has decayed to 0.90 to 1.47 V. On restart, amp has to come down about 1.5 V from VDDH before the follower turns the pass device on. The OTA moves it at under 0.5 V/us, so refh runs ahead of VFB, the undervoltage boost trips and pulls amp through that dead band at about 20 V/us, VOUT overshoots the ramping reference by about 0.4 V, and the overvoltage path fires the shunt. The overshoot stays well below the window's top, so en_restart_peak is met, but en_restart_shunt is not. The first, second and fourth attempts below are hand runs of a single 30 us pulse on the working netlist, and the third is the row's own figure.

| Attempt | tt, 5.5 V | Note |
|---|---|---|
| restart on the held refh | 2.271 V, 3830 uA | |
| refh follows VFB while parked | 1.782 V, 900 uA | VOUT no longer overshoots the window |
| the same with the longer ride-through time | 1.748 V, 1394 uA | VOUT has decayed less when EN rises |
| refh capacitor 4 pF instead of 1 pF | 1.742 V, 1048 uA | the soft start takes longer, and VOUT before the pulse had not settled at 65 us, so it was dropped |

The fault is in the boost paths rather than in the holds. An undervoltage path whose current grows with the error instead of tripping at a dead zone would walk amp down without the overshoot, and so would a sequencer that brings amp close to its working point before the boosts are armed. The second needs a release after ok, which the one-signal rule above rules out, so the row stays pending until the boost paths are reworked.

With the reworked boost, whose amp side has half the outputs and whose PG side turns the pass device on directly, the restart after 30 us no longer fires the shunt. We did not probe the inner nodes of these runs to confirm which part of the change does it. In the CI run of commit d7837e1 the shunt peaks at 0.34 uA (fast, 3.0 V) and VOUT at 1.8168 V (slow, 3.0 V).

### Divider clamp forward-biased on VREF

The upper clamp of vdc_refdiv is a p+ at VREFD in a well tied to VREF. When EN falls the core pulls VREF to 0 V first, and VREFD minus VREF peaked at 1.07 V for about 150 ns at slow and 3.0 V. We replaced the clamp with a long NMOS diode from VREFD to VREF, which conducts through its channel and has no junction in a signal well. Its leakage is small against the divider's 0.22 uA (VREFD moved by 20 uV at fast in a hand run of vdc_refdiv alone). With it, however, the line bench's DC sweep at fast landed on single supply points with VREFD 5.7 mV low (46 mV of line change, against 5.3 mV on the other points), and an operating point at tt and 500 uA came out with VOUT at 1.6575 V, which gave the loop bench a phase margin of 38 degrees at the PG probe. NMOS diodes of 0.42/1, 0.42/8 and 1/4 um, and no upper clamp at all, did the same, while the p+ clamp gave a clean sweep. These are false solutions of the res_xhigh_po divider that the DC solver reaches through gmin stepping (see dc_convergence in signoff/pending), so the p+ clamp is back. en_fall_junction now covers every p+ region in a well tied to a signal: the test mux's VFB switch (p+ at VFB and MUXO) and its well selector (p+ at MUXO), the PG follower (p+ at PG and VSS in its well on PG), and this clamp. vdc_inbuf's xenlp sits in a well on VOUT, which we count as the 1.8 V supply.
