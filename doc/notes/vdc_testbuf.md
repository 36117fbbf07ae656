# vdc_testbuf

The test buffer copies VREF or VFB from the mux onto ATEST, which the tester loads with 1 MOhm and 50 pF. It is a two-stage follower: an NMOS pair with a PMOS mirror load, then a PMOS common-source output stage with an NMOS current sink. IBTB (1 uA at tt) goes through a series switch into a diode of two unit NMOS. The tail is six units (3 uA at tt) and the output sink is sixteen units (8 uA at tt). All bias currents follow IBTB over the corners, so the ratio of the two transconductances, and with it the phase margin, stays nearly constant.

The amplifier is its own cell, vdc_testamp (ip/vdc_testamp.sp), and vdc_testbuf (ip/vdc_testbuf.sp) only closes it as a follower. Both are listed as library cells in the sign-off configuration, because the decks include the top cell and no longer find vdc_testbuf there. Note that a listed parent hides its child's layout, so once vdc_testamp is drawn, vdc_testbuf must either be drawn with it or leave the list.

## Sizes

| Device | W/L (um) | Reason |
|---|---|---|
| input pair | 16/16 | moderate inversion, so gm stays low for its current and the slew rate is high |
| mirror load | 20/8 | VSD close to the driver's VSG, and headroom for the pair at 3.0 V |
| output PMOS | 60/1 | gm for a high output pole on 50 pF |
| bias unit (diode x2, tail x6, sink x16) | 2/4 | repeated instances, no m= |
| Miller capacitor | 2 x cap_mim_m3_1 30 x 30 (3.6 pF) | unity gain near 560 kHz at tt |
| nulling resistor | res_high_po_0p35, l = 60 (about 65 kOhm) | left-half-plane zero |

With EN low the series switch opens the diode, an NMOS on ENB holds the bias line at VSS and a PMOS on EN pulls the output stage gate to VDDH. ATEST is then high impedance, and the only supply current is leakage. The core's mirror output on IBTB saturates at VDDH, which the bench models with a real PMOS mirror.

## Settling after enable

When the buffer is enabled, ATEST starts near 0 V and has to climb to VREF (about 2.3 V). The climb is a slew. All of the tail current goes into the Miller capacitor, so the output rises at I_tail/Cc. Before that, the driver gate has to come down from VDDH to one VSG below it, which takes another Cc x VSG / I_tail. The bias line is not a factor, because IBTB charges it in well under 1 us.

With the first cut (one tail unit, a weak-inversion 40/4 pair) that gave 0.066 V/us at the slow corner, so 18 us for the gate and 34 us for the slew. A weak-inversion pair has the lowest possible ratio of slew rate to unity-gain frequency (I_tail/gm = 2nUt), and the unity-gain frequency is pinned by the output pole. We therefore raised the tail to six units and moved the pair into moderate inversion (W/L 1), so gm only rises about 1.4 times while the current rises six times. The slew rate at the slow corner is now 0.33 V/us.

Going the other way, from VREF down to VFB, the driver turns off and only the sink and the tester's 1 MOhm discharge the 50 pF. With eight sink units that took 12 us to 10 mV at the slow corner. Sixteen units bring it to 8 us, and the extra output current also moves the output pole up, which bought back the phase margin that the faster pair had used.

The testbench benches/block/test_testbuf_settle.sp brings the core up, selects VREF through the mux, enables the buffer at 30 us and switches to VFB (0.65 VREF) at 60 us. The 10 mV figure is from VREF or VFB, and the 1 mV figure is from the settled value, because fast keeps about 1 mV of static error. The deck is written for tt, and the slow and fast runs swap the model, netlist folder, supply and temperature.

| Corner | Supply | VREF, to 10 mV | VREF, to 1 mV | VFB, to 10 mV | VFB, to 1 mV |
|---|---|---|---|---|---|
| first cut, slow | 3.0 V | 52.1 us | 52.4 us | | |
| tt | 5.0 V | 4.3 us | 5.9 us | 4.8 us | 7.5 us |
| slow, -40 C | 3.0 V | 9.4 us | 11.7 us | 7.9 us | 12.5 us |
| fast, 125 C | 5.5 V | 2.3 us | 2.7 us | 2.5 us | 4.2 us |

## Results

Block bench benches/block/test_testbuf.sp (IN 1.3 to 2.6 V, VDDH 3.0 and 5.5 V, phase margin at IN = 1.3, 2.0 and 2.6 V). The phase margin is taken from the closed loop as T = H/(1 - H), because the feedback connection is inside the cell. At tt this agreed with a copy of the cell whose loop was broken with 1 GH and 1 F (51.26 against 51.30 deg on the first sizing).

| Corner | IBTB | Worst \|OUT - IN\| | Lowest phase margin | Unity gain | Off-state supply current |
|---|---|---|---|---|---|
| tt, 27 C | 1 uA | 0.61 mV | 69.4 deg | 540 to 630 kHz | 0.17 nA |
| slow, -40 C | 0.39 uA | 0.27 mV | 63.7 deg | 310 to 390 kHz | 0.16 nA |
| fast, 125 C | 3.1 uA | 1.75 mV | 78.3 deg | 1.04 to 1.20 MHz | 3.3 nA |

The slow and fast rows include the crossings, because each run covers VDDH 3.0 and 5.5 V. The first cut had 0.98 mV at fast. The lower gm/I of the pair costs some first-stage gain, and the rest is the VSD difference between the mirror and the driver gate, which the 20/8 load keeps small.

In the whole macro (signoff benches atest and atest_loop):

| Corner | \|ATEST - VREF\| | Mismatch, 20 seeds | Phase margin | Unity gain |
|---|---|---|---|---|
| tt | 0.38 mV | 5.39 mV, worst of the 19 seeds that took the word | 66.7 deg | 559 kHz |
| slow | 0.20 mV | 4.65 mV, worst of the 16 seeds that took the word | 67.6 deg | 435 kHz |
| fast | 0.86 mV | 6.61 mV, worst of all 20 | 67.9 deg | 752 kHz |

In the other seeds the test controller got the word wrong. Either BUFEN never rose and ATEST stayed near 0 V, or SEL came up and ATEST showed VFB (slow seed 8). Which seeds fail moves with tiny changes elsewhere in the macro, and with ngspice's compatibility mode. Note that signoff runs with ngbehavior=hsa, so a rerun by hand needs it in .spiceinit to reproduce them. The cause was the simulator's truncation error through the controller's flops (see the controller's note). With `.option trtol=1` in the atest bench, `signoff sim signoff/vdc.toml atest --corner slow` took the word in all 20 seeds, and the worst error was 4.65 mV.

Mismatch at the block level was run with benches/block/test_testbuf_mm.sp at tt (VDDH 3.0, 5.0 and 5.5 V, IN 1.3 to 2.6 V) over seeds 1 to 20, set with `.option seed=N`. The worst |OUT - IN| was 4.68 mV and the mean 1.58 mV. The first cut gave 2.13 mV and 1.06 mV over the same seeds. The pair now runs at a lower gm/I, so the mismatch of the load and of the pair's current factor is referred to the input with more gain.

## Phase margin at the fast corner

The first cut had a plain 3.6 pF Miller capacitor and reached 51 deg at tt but only 38.5 deg at fast. At 125 C the weak-inversion input pair gains more gm than the output PMOS, which runs closer to strong inversion at 3.1 times the current, so the unity-gain frequency moves closer to the output pole. A 65 kOhm res_high_po in series with the capacitor adds a left-half-plane zero and brought the fast corner to 63.6 deg without a larger capacitor. The moderate-inversion pair now has a flatter gm over temperature, and fast has the highest margin.

## Sizing attempts for settling

Phase margin is from atest_loop, settling from the slow settling bench (VREF, to 1 mV), and mismatch from the 20 block seeds at tt. The rows above the last four have eight sink units.

| Pair | Load | Tail units | Lowest margin | Slow, to 1 mV | Mismatch worst | Note |
|---|---|---|---|---|---|---|
| 40/4 | 10/16 | 1 | 64.6 deg (tt) | 52.4 us | 2.13 mV | first cut |
| 8/16 | 10/16 | 4 | 59.4 deg | 16.9 us | | |
| 8/16 | 10/16 | 6 | 57.9 deg | 12.0 us | | 12 mV error at fast, 3.0 V, IN 2.6 V (pair in triode) |
| 12/12 | 10/16 | 6 | 54.0 deg | 11.8 us | | 85 mV error at fast, 3.0 V, IN 2.6 V |
| 8/16 | 20/8 | 6 | 60.7 deg | 11.9 us | 6.60 mV | |
| 12/12 | 20/8 | 6 | 57.7 deg | 11.7 us | 5.27 mV | |
| 12/12 | 30/4 | 6 | 59.1 deg | 11.4 us | 6.79 mV | |
| 12/12 | 28/12 | 6 | 54.4 deg | 12.6 us | 4.30 mV | |
| 16/16 | 28/12 | 6 | 51.7 deg | 12.9 us | 3.85 mV | mirror pole |
| 16/16 | 20/8 | 6 | 54.9 deg | 11.9 us | 4.83 mV | |
| 16/16 | 20/8 | 6 | 66.7 deg | 11.7 us | 4.68 mV | sixteen sink units, kept |
| 16/16 | 20/8 | 6 | 57.1 deg | 10.3 us | | as kept, Cc 2.7 pF |
| 16/16 | 28/12 | 6 | 62.9 deg | 12.4 us | 3.71 mV | sixteen sink units |

A driver of 60/2, 30/1 or 30/2 instead of 60/1 lowered the fast error by 0.7 mV at most and cost 2 to 11 deg, so the driver stays at 60/1.

## Design failures met

- Slow settling after enable. One tail unit slewed the 3.6 pF Miller capacitor at 0.066 V/us at the slow corner, and the macro bench read ATEST 1.04 V short of VREF at 95 us. Fixed with six tail units and a moderate-inversion pair, as above.
- Slow fall onto VFB. Eight sink units discharged the tester's 50 pF in 12 us at the slow corner once the driver turned off. Fixed with sixteen units.
- Pair out of saturation at fast, 3.0 V. With the 10/16 load at 3 uA per side the mirror node sat 1.46 V below VDDH, and at IN 2.6 V the pair entered triode (12 mV error). Fixed with the 20/8 load.
