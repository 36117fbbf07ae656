# Sweeps beyond CI

`make sweeps` runs the sweeps of benches/sweeps/sweeps.toml, which take too long for CI, at the corners of the specification: tt (5.0 V, 27 C), slow (ss, 3.0 V, -40 C) and fast (ff, 5.5 V, 125 C). Every bench simulates the whole macro with the extracted core and the other blocks' schematics, and every figure here is tagged schematic with the extracted core unless it says otherwise. Misses are recorded as they came. The load-edge and supply-step sweeps were rerun on the final loop. The temperature sweep was rerun on commit 37ac4a2, with the res_xhigh_po repair at the kit card's body coefficient and M13 at 1.15/5.7 um. The supply-ramp and noise sweeps below are from an earlier commit and were not rerun after the loop and the reference changed, so they describe the previous error amplifier and the former res_xhigh_po coefficient.

## Supply ramps

benches/sweeps/ramps.sp ramps VDDH from 0 V to the corner's supply in 100 us and in 1 ms, with EN tied to VDDH, trim code 8 and no load. The CI bench takes 10 us. Run on commit ae63afa, whose circuits are those of commit 79a1c5e.

| Corner | Ramp | VOUT highest | When | VOUT final | Within 2 % of final from |
|---|---|---|---|---|---|
| tt | 100 us | 1.8346 V | 86.7 us | 1.7419 V | 101.1 us |
| tt | 1 ms | 1.7526 V | 1000 us | 1.7419 V | 468 us |
| slow | 100 us | 1.7940 V | 156 us | 1.7940 V | 117.1 us |
| slow | 1 ms | 1.8021 V | 996 us | 1.7940 V | 835 us |
| fast | 100 us | 1.8714 V | 99.3 us | 1.7780 V | 101.9 us |
| fast | 1 ms | 1.7873 V | 1000 us | 1.7780 V | 452 us |

VOUT stays in the window on every ramp. While VDDH still rises, VOUT sits above its final value, by about 90 mV at 50 mV/us (tt and fast, 100 us ramps) and 9 to 10 mV at 5 mV/us (1 ms ramps), because the pass gate lags the supply. On the 1 ms ramps VOUT comes within 2 % of its final value once VDDH reaches about 2.3 V at tt and 2.5 V at slow and fast.

## Load edges and decoupling

benches/sweeps/load_edges.sp steps the SRAM load from 0 to 5 mA at 70 us and back at 110 us with edges from 1 ns to 1 us, trim code 8, and a 2 ns maximum step (doc/notes/load_step.md). A second set adds decoupling beside the 200 pF, as one square MIM plate, with 100 ns edges. Run on commit 7716b08, with the cells described under "Supply steps".

| Corner | Edge | Added decoupling | VOUT lowest (load on) | VOUT highest (load on) | VOUT highest (load off) |
|---|---|---|---|---|---|
| tt | 1 ns | none | 1.3609 V | 1.8055 V | 2.0453 V |
| tt | 10 ns | none | 1.3649 V | 1.8052 V | 2.0448 V |
| tt | 100 ns | none | 1.5155 V | 1.7430 V | 2.0292 V |
| tt | 1 us | none | 1.6380 V | 1.7431 V | 1.8759 V |
| slow | 100 ns | none | 1.5520 V | 1.7949 V | 2.0650 V |
| slow | 1 us | none | 1.6860 V | 1.7952 V | 1.9246 V |
| fast | 100 ns | none | 1.5335 V | 1.7889 V | 2.0856 V |
| fast | 1 us | none | 1.6573 V | 1.7761 V | 1.9287 V |
| tt | 100 ns | 200 pF | 1.5529 V | 1.7776 V | 1.9947 V |
| tt | 100 ns | 400 pF | 1.5706 V | 1.8199 V | 1.9761 V |
| tt | 100 ns | 800 pF | 1.5873 V | 1.8674 V | 1.9536 V |
| tt | 100 ns | 1.6 nF | 1.6014 V | 1.8992 V | 1.9301 V |

Edges of 1 us stay in the window at every corner, and the overshoot while the load is held is gone (the highest VOUT is the value before the step). Faster edges still leave it, because from no load the pass device cannot follow an edge much shorter than its own response, and the capacitors carry the difference. Added decoupling helps the release first. From 800 pF on, the release of a 100 ns edge stays in the window at tt, while the dip is still 19 mV short with 1.6 nF. Large decoupling also slows the loop's recovery, and with 1.6 nF VOUT is still 41 mV low 40 us after the release.

Smaller steps over 1 us, run on the same commit:

| Corner | Step | VOUT lowest (load on) | VOUT highest (load on) | VOUT highest (load off) |
|---|---|---|---|---|
| tt | 1 mA | 1.6718 V | 1.7430 V | 1.8740 V |
| tt | 2 mA | 1.6628 V | 1.7430 V | 1.8721 V |
| fast | 1 mA | 1.6831 V | 1.7759 V | 1.9169 V |
| fast | 2 mA | 1.6789 V | 1.7760 V | 1.9131 V |

Every step of 1 to 5 mA over 1 us stays in the window.

## Temperature in 5 C steps

benches/sweeps/temp_fine.py repeats the trim bench with 34 temperatures in place of three: the code is chosen at 27 C and 4.0 V with no load, and VOUT is then taken at every 5 C from -40 to 125 C, at 3.0, 4.0 and 5.5 V and the corner's own supply, with 0 and 5 mA. Run on commit 37ac4a2 (`signoff sim benches/sweeps/sweeps.toml temp_fine --corner tt,slow,fast -j 3`, 13 minutes).

| Corner | Trim code | VOUT lowest | VOUT highest | The model's grid, same corner |
|---|---|---|---|---|
| tt | 9 | 1.7857 V | 1.8253 V | 1.7856 to 1.8252 V |
| slow | 9 | 1.7969 V | 1.8533 V | 1.7966 to 1.8518 V |
| fast | 10 | 1.8092 V | 1.8349 V | 1.8092 to 1.8336 V |

Every point lies in the 1.62 to 1.98 V window. The last column is the model's own grid (0.25 V, 5 C and 0.5 mA steps, tag model) from the model bench of the CI run of commit 93b4629 (doc/notes/vdc_model.md), whose ends lie within 2 mV of the transistors' (the grid covers more supplies and loads, so the two sets of points are not the same).

## Output noise

benches/sweeps/noise.py runs `.noise` from 10 Hz to 100 kHz for VOUT and VREF at trim code 8 with no load, and adds the thermal noise of the three res_xhigh_po bodies (the core's R and the reference divider's two legs) by hand, since ngspice gives them none. Run on commit ae63afa.

| Corner | VREF | VOUT |
|---|---|---|
| tt | 123.0 uV rms | 254.4 uV rms |
| slow | 108.6 uV rms | 193.7 uV rms |
| fast | 158.6 uV rms | 346.1 uV rms |

The datasheet splits these into the ngspice part and the added part.

## Supply steps

benches/line_step.sp, run with vstep=2.5 from 3.0 V, ramps VDDH to 3.0 V, steps it to 5.5 V over 1 us at 70 us and back to 3.0 V over 1 us at 95 us, and ends at 120 us. The load is held at 0 or 5 mA at trim code 8, with a 2 ns maximum step. In CI the same deck takes 0.5 V steps at each end of the range (rows line_step_min and line_step_max). Run on commit 7716b08 (`make sweeps`, job line_full), whose cells are the final ones except the reference divider's upper clamp, which that commit had as an NMOS diode. The clamp conducts only when EN falls, so it does not take part in these runs.

| Corner | Load | VOUT highest (step up) | VOUT lowest (step down) | VOUT at the end (115 to 120 us) |
|---|---|---|---|---|
| tt | 0 mA | 2.0042 V | 1.5533 V | 1.7398 V |
| tt | 5 mA | 1.9913 V | 1.5014 V | 1.7394 V |
| slow | 0 mA | 2.0461 V | 1.0907 V | 1.6415 V |
| slow | 5 mA | 2.0448 V | 0.4954 V | 1.6422 V |
| fast | 0 mA | 2.0532 V | 1.5891 V | 1.7692 V |
| fast | 5 mA | 2.0236 V | 1.6140 V | 1.7684 V |

No full step keeps VOUT inside 1.62 to 1.98 V. On the way up VOUT passes the top of the window by 11 to 73 mV, because the pass gate lags VDDH until the overvoltage path pulls it back. On the way down VOUT falls by 150 to 240 mV at tt and fast. At slow the reference core loses its current when VDDH falls 2.5 V in 1 us, VREF sags, and VOUT is still settling at the end of the run. Two capacitors from VDDH to the core's mirror and cascode gates held VOUT above 1.636 V through this fall in runs by hand, but they made VREF overshoot when EN rose, so they are not in the design (doc/notes/vdc_core.md). The CI rows, whose steps are 0.5 V, stay in the window at every corner.
