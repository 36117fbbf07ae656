# vdc_testbuf

The test buffer copies VREF or VFB from the mux onto ATEST, which the tester loads with 1 MOhm and 50 pF. It is a two-stage follower: an NMOS pair with a PMOS mirror load, then a PMOS common-source output stage with an NMOS current sink. IBTB (1 uA at tt) goes through a series switch into a diode of two unit NMOS, the tail is one unit (0.5 uA at tt) and the output sink is eight units (4 uA at tt). All bias currents follow IBTB over the corners, so the ratio of the two transconductances, and with it the phase margin, stays nearly constant.

## Sizes

| Device | W/L (um) | Reason |
|---|---|---|
| input pair | 40/4 | area for offset, weak inversion for gm |
| mirror load | 10/16 | long L keeps its gm, and so its share of the offset, low |
| output PMOS | 60/1 | gm for a high output pole on 50 pF |
| bias unit (diode x2, tail x1, sink x8) | 2/4 | repeated instances, no m= |
| Miller capacitor | 2 x cap_mim_m3_1 30 x 30 (3.6 pF) | unity gain near 190 kHz at tt |
| nulling resistor | res_high_po_0p35, l = 60 (about 65 kOhm) | left-half-plane zero near 0.7 MHz |

With EN low the series switch opens the diode, an NMOS on ENB holds the bias line at VSS and a PMOS on EN pulls the output stage gate to VDDH. ATEST is then high impedance, and the only supply current is leakage. The core's mirror output on IBTB saturates at VDDH, which the bench models with a real PMOS mirror.

## Results

Block bench benches/block/test_testbuf.sp (IN 1.3 to 2.6 V, VDDH 3.0 and 5.5 V, phase margin at IN = 1.3, 2.0 and 2.6 V). The phase margin is taken from the closed loop as T = H/(1 - H), because the feedback connection is inside the cell. At tt this agreed with a copy of the cell whose loop was broken with 1 GH and 1 F (51.26 against 51.30 deg on the first sizing).

| Corner | IBTB | Worst \|OUT - IN\| | Lowest phase margin | Unity gain | Off-state supply current |
|---|---|---|---|---|---|
| tt, 27 C | 1 uA | 0.53 mV | 63.6 deg | 180 to 210 kHz | 0.16 nA |
| slow, -40 C | 0.39 uA | 0.28 mV | 68.7 deg | 83 to 100 kHz | 0.15 nA |
| fast, 125 C | 3.1 uA | 0.98 mV | 63.6 deg | 460 to 530 kHz | 3.7 nA |

The slow and fast rows include the crossings, because each run covers VDDH 3.0 and 5.5 V.

Mismatch was run with benches/block/test_testbuf_mm.sp at tt (VDDH 3.0, 5.0 and 5.5 V, IN 1.3 to 2.6 V) in 20 run folders. The worst |OUT - IN| was 2.66 mV and the spread of the mean error was 1.36 mV (one sigma). Note that these are 20 random draws rather than 20 fixed seeds: on this ngspice build `set rndseed=N` in .spiceinit does not make the draws repeat (see block_benches.md), and a second set of 20 gave 2.54 mV and 1.29 mV.

## Phase margin at the fast corner

The first cut had a plain 3.6 pF Miller capacitor and reached 51 deg at tt but only 38.5 deg at fast. At 125 C the weak-inversion input pair gains more gm than the output PMOS, which runs closer to strong inversion at 3.1 times the current, so the unity-gain frequency moves closer to the output pole. A 65 kOhm res_high_po in series with the capacitor adds a left-half-plane zero and brought the fast corner to 63.6 deg without a larger capacitor.

A transient with EN stepped high at IN = 2.4 V (a deck kept outside the repository) settled ATEST to within 1 mV after 28 us at tt, 81 us at slow (3.0 V) and 8 us at fast (5.5 V). After EN went low again, ATEST decayed through the tester's 1 MOhm.
