# Benches for load and supply edges

The regulation loop crosses at 58 to 98 kHz. Anything faster than that is answered by the 200 pF alone until VOUT leaves a dead zone, and then by the undervoltage or overvoltage boost of vdc_ea (see "vdc_ea and vdc_out design notes", section "Overload paths"). The locked rows judge VOUT on steady conditions and the loop at the two ends of the load range, so we added benches that move the load and VDDH on microsecond edges, and rows for the supply rejection and the phase margin between those ends. They give the built macro's baseline for a redesign of the loop.

## What each bench applies

Every bench runs the whole macro at trim code 8 with EN tied to VDDH, the SRAM load (a 1:1 NMOS mirror from a bench current) and its 200 pF, and the tester on ATEST.

| Bench | Stimulus | Window judged | Rows |
|---|---|---|---|
| load_small (benches/load_small.sp) | load 0 to 1 mA over 1 us at 5 us, held, back to 0 over 1 us at 25 us | 5 to 45 us, from the start of the applying edge to the end of the recovery after the release | load_small_min, load_small_max |
| line_step (benches/line_step.sp) | VDDH ramped to {vdd} in 10 us, stepped by 0.5 V over 1 us at 70 us, held, back over 1 us at 95 us, up from 3.0 V and down from 5.5 V, load at 0 or 5 mA | 70 to 120 us | line_step_min, line_step_max |
| psrr (benches/psrr.sp) | 1 V of AC on VDDH, 100 Hz to 10 MHz at 50 points a decade, load at 0 or 5 mA | 1 kHz to 10 MHz for psrr_min_db, 100 kHz for psrr_db | psrr_peak, and the locked psrr_100k |
| loop (benches/loop.sp) | Tian's double injection at VFB and PG | lower margin of the two probes | loop_pm_mid at 50 uA and 500 uA, beside the locked loop_pm at 0 and 5 mA |

In line_step the supply always steps toward the middle of the range, so the row's two supplies give the four edges 3.0 to 3.5 V, 3.5 to 3.0 V, 5.5 to 5.0 V and 5.0 to 5.5 V. The same deck with vstep=2.5 at 3.0 V gives the full 3.0 to 5.5 V step, which is too long for CI and runs with the other sweeps (see "Sweeps beyond CI", section "Supply steps").

VOUT settles within 1 mV in 8 to 16 us after each edge at every corner, and every extreme falls in the first 3 us, so the holds of 19 and 24 us leave room.

## Starting point and time step

load_small starts from the operating point with VDDH already at {vdd}. line_step ramps VDDH from 0 V in 10 us with every node at 0 V and waits 60 us, as load_step does. We tried the operating point for both and compared it once with the ramp at tt:

| Bench at tt | Figure | From the operating point | From the ramp |
|---|---|---|---|
| load_small | vout_min | 1.64585 V | 1.64612 V |
| load_small | vout_max | 1.94008 V | 1.93953 V |
| line_step, 3.0 V, no load | vout_min | 1.65078 V | 1.65081 V |
| line_step, 3.0 V, no load | vout_max | 1.91105 V | 1.90841 V |

For load_small the two agree within 0.6 mV, and the operating point saves 2.3 of the 4.5 minutes that the ramp start took. For line_step the peak of the rising edge differs by 2.6 mV, so that bench keeps the ramp. VOUT before the edge agreed within 0.03 mV, so the difference sits in a slow inner node that we did not chase.

The boosts trip and release within tens of ns of an edge, so both benches take a 2 ns maximum step, as load_step does. Halving it at tt moves no extreme by more than 0.6 mV:

| Bench at tt | Figure | 2 ns | 1 ns |
|---|---|---|---|
| load_small | vout_min | 1.64585 V | 1.64571 V |
| load_small | vout_max | 1.94008 V | 1.94066 V |
| line_step, 3.0 V, no load | vout_min | 1.65081 V | 1.65081 V |
| line_step, 3.0 V, no load | vout_max | 1.90841 V | 1.90849 V |

In line_step the peak after the step back down (vout_second_max) moved most, by 0.3 mV. An earlier cut that started from the operating point read 0.1 mV or less between the two steps at 3.0 and 5.5 V. The load_small check ran on a first cut whose hold and recovery were 24 and 29 us, and the final deck reads the same 2 ns figures to 0.1 mV, because the extremes come in the first microsecond after an edge.

## Run times

Wall time of one `signoff sim` at one thread. The machine was shared with other work, and during the line_step runs its load average stood near 12 on 8 cores, so those figures are high. The same four runs took 7.7 minutes at tt when they started from the operating point and ran for 55 us on a quieter machine.

| Bench | Runs a corner | tt | slow | fast |
|---|---|---|---|---|
| load_small | 1 | 1.9 min | 1.6 min | 1.5 min |
| line_step | 4 | 19.1 min | 19.0 min | 18.9 min |
| psrr | 2 | 12 s | 13 s | 12 s |
| loop | 4, of which loop_pm_mid adds 2 | 55 s | 57 s | 53 s |

## Baseline

Made with `signoff sim` of each bench at each corner on the circuits of commit a39e852 and the benches of commit 75e1371. The tag is schematic, with the extracted core inside. Where a row covers several supplies or loads, the worst is given with its point.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| load_small_min | at least 1.62 V | 1.6458 V | 1.7038 V | 1.6526 V | met |
| load_small_max | at most 1.98 V | 1.9401 V | 1.9237 V | 1.9869 V | missed at fast |
| line_step_min | at least 1.62 V | 1.6508 V (3.0 V, no load) | 1.7210 V (3.0 V, 5 mA) | 1.6558 V (3.0 V, no load) | met |
| line_step_max | at most 1.98 V | 1.9192 V (5.5 V, no load) | 1.9476 V (5.5 V, no load) | 1.9612 V (5.5 V, no load) | met |
| psrr_peak | at least 0 dB | -0.399 dB (no load, 110 kHz) | -0.389 dB (no load, 100 kHz) | -0.474 dB (no load, 120 kHz) | missed at every corner |
| loop_pm_mid | at least 45 deg | 83.1 deg (50 uA) | 84.5 deg (50 uA) | 81.0 deg (50 uA) | met |

Every line-step edge is answered the same way. When VDDH rises, the pass gate does not follow it at first, so the pass device's VSG grows and VOUT overshoots, and when VDDH falls, VOUT dips. In both cases the boost that trips then overdrives the pass gate, and VOUT swings the other way before it settles. At 3.0 V the worst dip comes on the edge back down from 3.5 V (1.6508 V at tt, no load), and at 5.5 V the worst peak comes about 200 ns after the dip of the falling edge (1.9192 V at tt, no load).

The 1 mA load edge dips VOUT by 90 to 125 mV within 230 ns of the start of its ramp. VOUT peaks about 100 ns later, which is the timing of the undervoltage boost overdriving the pass gate that a probed run of the 5 mA edge showed (see "Load step and the time step"). At fast the peak reaches 1.9869 V, 7 mV above the window, which is the same overshoot that load_apply_peak sees on the 5 mA edge. At slow the peak comes on the release instead (1.9237 V).

The supply rejection is 35 to 38 dB at 1 kHz at every corner and load, and it is gone by the loop's crossover. At no load the worst point lies at 100 to 120 kHz, where VOUT carries slightly more ripple than VDDH (-0.39 to -0.47 dB of rejection). At 5 mA the rejection is still 1.1 to 2.5 dB at 100 kHz, and the worst point moves to 2.4 to 2.9 MHz, where it reads -0.14 to -0.22 dB. Above the crossover nothing refers PG to VDDH, so the ripple appears across the pass device's gate and source and is carried onto VOUT.

The margins at 50 uA and 500 uA (81 to 88 deg) sit well above the no-load margin of loop_pm (58.5 to 68.5 deg). The VFB probe sets them, while the PG probe's crossover rises from about 0.8 MHz at 50 uA to 6 to 8 MHz at 500 uA with at least 85 deg of margin.

The missed rows are listed in signoff/pending.

## Time steps since commit cb4aee3

The CI run of commit b690837 did not finish within CI's 7200 s, and the load and supply steps at the 2 ns step were a large part of it. Single runs (`signoff sim signoff/vdc.toml BENCH --corner CORNER`, schematic, extracted core) showed that longer steps keep each extreme within 1 mV of half the step, so the benches now take these:

| Bench | Step | Against half the step, largest move of any extreme |
|---|---|---|
| load_step | 5 ns | 0.5 mV against 2.5 ns at tt and 3.0 V and at slow and 5.5 V; 0.42 mV against 2 ns at fast and 3.0 V (10 ns moved the fast dip by 1.6 mV) |
| load_small | 5 ns | 0.3 mV against 2.5 ns at tt; 0.5 mV against 2 ns at tt and fast |
| line_step | 10 ns | 0.7 mV against 5 ns at tt (3.0 V, no load), slow (5.5 V, 5 mA) and fast (3.0 V, 5 mA) |

en_fall and en_restart keep their 10 ns step, since 20 ns moved en_fall's peak at slow and 5.5 V by 1.2 mV. The figures above this section were taken at the 2 ns step.
