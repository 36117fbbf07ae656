# Sweeps beyond CI

`make sweeps` runs the sweeps of benches/sweeps/sweeps.toml, which take too long for CI, at the corners of the specification: tt (5.0 V, 27 C), slow (ss, 3.0 V, -40 C) and fast (ff, 5.5 V, 125 C). Every bench simulates the whole macro with the extracted core and the other blocks' schematics, and every figure here is tagged schematic with the extracted core unless it says otherwise. Misses are recorded as they came.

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

benches/sweeps/load_edges.sp steps the SRAM load from 0 to 5 mA at 70 us and back at 110 us with edges from 1 ns to 1 us, trim code 8, and a 2 ns maximum step (doc/notes/load_step.md). A second set adds decoupling beside the 200 pF, as one square MIM plate. Run on commit e041be3, whose circuits are those of commit 79a1c5e.

| Corner | Edge | Added decoupling | VOUT lowest (load on) | VOUT highest (load on) | VOUT highest (load off) |
|---|---|---|---|---|---|
| tt | 1 ns | none | 1.3264 V | 2.0105 V | 2.0463 V |
| tt | 10 ns | none | 1.3268 V | 2.0106 V | 2.0455 V |
| tt | 100 ns | none | 1.4758 V | 1.9909 V | 2.0298 V |
| tt | 1 us | none | 1.6047 V | 1.9811 V | 1.8719 V |
| slow | 100 ns | none | 1.5155 V | 1.8249 V | 2.0643 V |
| slow | 1 us | none | 1.6569 V | 1.8837 V | 1.9194 V |
| fast | 100 ns | none | 1.4841 V | 2.1282 V | 2.0884 V |
| fast | 1 us | none | 1.6126 V | 2.0502 V | 1.9248 V |
| tt | 10 ns | 200 pF | 1.4283 V | 2.0840 V | 2.0018 V |
| tt | 10 ns | 1.6 nF | 1.5807 V | 2.0522 V | 1.9310 V |

No 5 mA step in this set keeps VOUT inside 1.62 to 1.98 V at every corner. At 1 us the dip misses by up to 15 mV (tt) and the overshoot while the load is held by up to 70 mV (fast), and the release stays in the window. Faster edges deepen the dip. Added decoupling makes it shallower (1.4283 V with 200 pF more and 1.5807 V with 1.6 nF more, at 10 ns) but leaves the overshoot, which comes from the undervoltage boost overdriving the pass gate and the cycle that follows (doc/notes/load_step.md). The rows load_apply, load_apply_hot and load_apply_peak are listed in signoff/pending.

Smaller steps over 1 us, run on the same commit:

| Corner | Step | VOUT lowest (load on) | VOUT highest (load on) | VOUT highest (load off) |
|---|---|---|---|---|
| tt | 1 mA | 1.6461 V | 1.9394 V | 1.8744 V |
| tt | 2 mA | 1.6312 V | 1.9586 V | 1.8723 V |
| fast | 1 mA | 1.6528 V | 1.9866 V | 1.9162 V |
| fast | 2 mA | 1.6384 V | 2.0142 V | 1.9126 V |

At tt both stay in the window. At fast the overshoot while the load is held leaves it even at 1 mA.

## Temperature in 5 C steps

benches/sweeps/temp_fine.py repeats the trim bench with 34 temperatures in place of three: the code is chosen at 27 C and 4.0 V with no load, and VOUT is then taken at every 5 C from -40 to 125 C, at 3.0, 4.0 and 5.5 V and the corner's own supply, with 0 and 5 mA. Run on commit ae63afa.

| Corner | Trim code | VOUT lowest | VOUT highest | The model's grid, same corner |
|---|---|---|---|---|
| tt | 10 | 1.7984 V | 1.8378 V | 1.7980 to 1.8355 V |
| slow | 9 | 1.7879 V | 1.8284 V | 1.7874 to 1.8278 V |
| fast | 10 | 1.7844 V | 1.8393 V | 1.7835 to 1.8363 V |

Every point lies in the 1.62 to 1.98 V window. The last column is the model's own grid (0.25 V, 5 C and 0.5 mA steps, tag model) from the model bench's runs in doc/notes/vdc_model.md, whose ends lie within 3 mV of the transistors' (the grid covers more supplies and loads, so the two sets of points are not the same).

## Output noise

benches/sweeps/noise.py runs `.noise` from 10 Hz to 100 kHz for VOUT and VREF at trim code 8 with no load, and adds the thermal noise of the three res_xhigh_po bodies (the core's R and the reference divider's two legs) by hand, since ngspice gives them none. Run on commit ae63afa.

| Corner | VREF | VOUT |
|---|---|---|
| tt | 123.0 uV rms | 254.4 uV rms |
| slow | 108.6 uV rms | 193.7 uV rms |
| fast | 158.6 uV rms | 346.1 uV rms |

The datasheet splits these into the ngspice part and the added part.

## Supply steps

benches/line_step.sp, run with vstep=2.5 from 3.0 V, ramps VDDH to 3.0 V, steps it to 5.5 V over 1 us at 70 us and back to 3.0 V over 1 us at 95 us, and ends at 120 us. The load is held at 0 or 5 mA at trim code 8, with a 2 ns maximum step, and the six runs took 28 minutes at one thread. In CI the same deck takes 0.5 V steps at each end of the range (rows line_step_min and line_step_max). Run on commit 75e1371, whose circuits are those of commit a39e852.

| Corner | Load | VOUT highest (step up) | VOUT lowest (step down) | Time outside the window (up, down) | VOUT at the end (115 to 120 us) |
|---|---|---|---|---|---|
| tt | 0 mA | 2.0035 V | 1.5334 V | 0.04 us, 0.92 us | 1.7400 V |
| tt | 5 mA | 1.9911 V | 1.5378 V | 0.01 us, 0.47 us | 1.7394 V |
| slow | 0 mA | 2.0420 V | 1.0617 V | 0.05 us, 16.1 us | 1.6731 V |
| slow | 5 mA | 2.0446 V | 0.7714 V | 0.05 us, 21.0 us | 1.6426 V |
| fast | 0 mA | 2.0546 V | 1.5818 V | 0.50 us, 0.20 us | 1.7707 V |
| fast | 5 mA | 2.0234 V | 1.5593 V | 0.29 us, 0.13 us | 1.7694 V |

No full step keeps VOUT inside 1.62 to 1.98 V. On the way up VOUT passes the top of the window by 11 to 75 mV for half a microsecond at most, because the pass gate lags VDDH until the overvoltage path pulls it back. On the way down VOUT falls by 190 to 210 mV at tt and fast and is back in the window within 3 us. At slow the fall is far worse. VOUT drops to 1.06 V with no load and 0.77 V at 5 mA, stays out of the window for 16 to 21 us, and is still settling when the run ends. With no load the lowest point comes 16 us after the edge, which suggests that the reference sags rather than the pass device (this run saved VOUT and VDDH only). The CI rows, whose steps are 0.5 V, stay in the window at every corner.
