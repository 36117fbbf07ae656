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
