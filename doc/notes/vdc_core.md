# vdc_core design notes

## Drift above the limit at the fast corner

With the unit device at W/L 0.33 (strong inversion, R near 180 kOhm) the box drift was 177, 229 and 262 ppm/C at tt, slow and fast, and no M13 size brought both slow and fast under 250. The overdrive of M13 then scales as 1/(mu R), so the bowl is deep and the res_xhigh_po corner tilts the slope by the full 15 %. We moved M1 and M2 to W/L 4 (8/2), close to weak inversion, and R to about 80 kOhm. I_ref now goes as T/R, the R corner enters VREF only through a square root, and the drift is 106, 124 and 147 ppm/C.

## False operating point in the cascode bias resistors

With Rc and Rn in res_xhigh_po, a plain .op at the fast corner put pcasc at 807 kV and drew 3.5 mA. The behavioural body turns negative above a few hundred volts, and pcasc only sees gates, a drain and the resistor. Rc and Rn are now res_high_po, which is a plain resistor. They only set cascode headroom, so they need not track R.

## Second state at low current

With 2/2 NMOS cascodes on an 8/2 unit, the slow corner at -40 C had a stable state at 0.11 uA with M1 and M2 in triode and VREF at 1.97 V, which the VREF sense of the start-up does not see. The cascodes are now 4x the unit W/L on both sides, so VDS of M1 and VSD of M6 stay positive by the gate-voltage difference even as the resistor drop goes to zero. DC sweeps of VDDH up and down and transients from all nodes at zero now land on one state at every corner.

## Start-up pull-up current

A single 0.42/20 PMOS gated by VREF drew 1.1 uA at 5.0 V and held the injector partly on. The pull-up is now a diode and four 0.42/20 devices in series, which draw 24 nA at tt and 41 nA at 5.5 V.

## Line sensitivity above 5 V

From 3.0 to 5.5 V VREF rose 6.8 mV, nearly all of it above 5.0 V. Impact ionization in M4 (3.8 V across it at 5.5 V) took about 1 % more current from the K-side PMOS than reached M2. The diode M12 above M4 takes about 0.9 V off it, and the change is now 1.0 mV at tt.

## Divider at kV in a plain .op

At the fast corner and 0 C, the default .op sometimes put the vdc_refdiv nodes at several kV (VREF at -0.94 V). Direct Newton iteration gives up after 100 steps and gmin stepping wanders off. Benches that take an operating point with res_xhigh_po in the netlist should set `.option itl1=500`, and check that VREFD/VREF is 0.65.

## High-current state from the behavioural resistor

The drift bench at the fast corner, 5.0 V and -20 C ended at VREF 3.71 V with 117 uA from VDDH. R was then three 8.5 um segments in series, and the two nodes between them had only their fF of poly capacitance. During the start-up kick one 1 ns step put them at -58 V and -116 V. The res_xhigh_po body has a voltage coefficient that turns its resistance negative above about 76 V on an 8.5 um segment, so the last segment drove about 7 mA around a loop through the forward-biased source junctions of M2. That held ksource at -0.87 V, M2 and M4 in deep triode, pcasc below ground and every mirror at 16 uA. A plain .op with a nodeset on the two nodes lands in the same state, so it is a solution of the model and not a transient effect. It is not physical.

R is now one 0.69 x 25.5 um segment with the same resistance, heads included, and has no free node left. A single segment still showed a second solution. At tt and 0 C the operating point with every supply at zero put ksource at 22 kV, and the ramp started from there. We added M18, a 0.42/4 diode from ksource to VSS. It leaks 12 pA against 2 uA of I_ref at the fast corner and 125 C. At the fast corner and -20 C, nodesets on the body from -400 V to 22 kV now all return to the intended state.

A 10 us supply ramp now lands in the intended state at all 96 points of tt, slow and fast, 3.0 to 5.5 V and -40 to 125 C, with the bench's 100 ns step and with a 40 ns step. So does ENH rising at 20 us at both supply and temperature extremes. VREF spans 2.211 to 2.302 V, and the drift is 106, 124 and 148 ppm/C at tt, slow and fast. With a 200 ns step, two points ended with vdc_refdiv's taps at kV and VREF clamped by junctions at -0.95 V or 5.95 V while the core kept its normal current. The divider's twenty series segments carry the same hazard.

VREF overshot during start-up, to 2.95 V on the supply ramp and to 4.9 V when ENH rises with VDDH at 5.5 V. The next section covers the fix.

## VREF spike at start-up

On a 10 us ramp to 5.5 V at tt, VREF jumped to 2.89 V at 6.46 us and was back inside 2 % of 2.231 V by 6.6 us. The start-up sense lets kick rise slowly while VDDH climbs, and the injector pulls pgate down before the NMOS side has any current. ngate is charged from ncasc through Rn (about 270 kOhm into some 300 fF of gates), so it lags pgate by about 100 ns. During that time every PMOS mirror runs at several times I_ref until ngate is high enough for MS3 to pull kick down. The VREF node itself carried only a few tens of fF, so the VREF branch passed the whole burst on as a 0.65 V step.

The burst itself turned out to be useful. The whole-macro startup bench showed that the error amplifier relies on the extra IBEA to take control of PG early, so every change that made the core wake later or softer made VOUT worse at 5.5 V, even where VREF itself became clean. We now keep the start-up as it was and hold VREF with a 0.5 pF cap_mim_m3_1 (16 x 16 um). The branch sees the burst as about 0.3 pC, and its own time constant rises only to about 100 ns.

The attempts, with the 5.5 V tt ramp unless noted:

| Change | VREF peak | Other effect |
|---|---|---|
| first cut | 2.89 V | macro VOUT peak 2.241 V at 5.5 V, 0 mA |
| MS4 at 0.42/20 | 2.45 V | core wakes at 7.2 us instead of 6.4 us |
| kick as a diode, MS4 a 1:1 to 10:1 copy of the sense current | no spike | VREF settles at 25 to 40 us at slow, 3.0 V, because the core creeps at tens of nA. Macro VOUT peak 3.12 V at slow, 5.5 V |
| MS3 gate on ncasc | 2.68 V | macro VOUT peak 2.41 V |
| 0.5 pF across Rn, with MS4 at 0.42/20 | 2.41 V | no gain over MS4 alone |
| NMOS on VREF pulling kick down, 0.42/1 | no spike | macro VOUT peak 4.0 V and settling 81 us at tt, 5.5 V |
| the same with a diode under it | 2.43 V, 2.71 V at slow | |
| 0.5 pF on VREF (kept) | no spike | VREF settling within 0.5 us of the first cut |

The block bench core_startup.sp, with the corner's models and netlists:

| Corner | Supply | VREF peak | 2 % band from |
|---|---|---|---|
| tt, 27 C | 5.5 V | 2.251 V (line step at 10 us) | 6.6 us |
| tt, 27 C | 3.0 V | no overshoot | 10.9 us |
| slow, -40 C | 3.0 V | no overshoot | 12.4 us |
| slow, -40 C | 5.5 V | 2.326 V (line step) | 7.3 us |
| fast, 125 C | 5.5 V | 2.282 V (line step) | 6.0 us |
| fast, 125 C | 3.0 V | 2.275 V (line step) | 9.6 us |

In the first cut slow at 3.0 V peaked at 2.80 V and reached the band at 11.9 us, and slow at 5.5 V peaked at 3.09 V. Note that ENH rising with VDDH already at 5.5 V still overshoots, to 3.30 V instead of 4.94 V, because the sense current is then largest and the kick lasts longest.

The whole-macro startup bench, first cut against now (VOUT peak at 5.5 V and 0 mA, and the longest settling of the four points):

| Corner | VOUT peak before | VOUT peak now | Settling before | Settling now |
|---|---|---|---|---|
| tt | 2.241 V | 2.155 V | 24.3 us | 24.5 us |
| slow | 1.961 V | 1.841 V | 30.8 us | 31.4 us |
| fast | 3.144 V | 3.059 V | 20.2 us | 19.9 us |

The VOUT peak at tt and fast is still over the 1.98 V limit. It comes from the error amplifier and output stage while the core wakes, and the reference no longer adds to it. The drift is 105.7, 123.6 and 148.1 ppm/C at tt, slow and fast (105.7, 125.5 and 148.5 at 5.0 V), so the hold cap and the divider change moved it by less than 1 ppm/C.

## Divider in two segments

In the atest bench at the slow corner, mismatch seed 14 started from an op with the vdc_refdiv taps between -400 V and -7.6 kV, VREF clamped at -0.92 V, and ATEST at 0 V. The last of the twenty 70 um units carried 7.6 kV, where the behavioural body is negative. A rerun of the same deck without signoff's hsa compatibility mode found the right op, so the outcome depends on the solver's path, but nodesets reproduce the state. vdc_refdiv now has one 490 um segment above VREFD and one 909 um segment below it. The lengths keep the unit body, and the ratio moved by 33 ppm. An NMOS and a PMOS with their gates off hold VREFD between VSS and VREF with their drain junctions. The NMOS junction is on VSS and the PMOS well is on VREF. We first tried the kit's pw2nd and pd2nw diodes, but an op with the pd2nw diode put VREFD 0.1 V high at tt, so the clamps are device junctions. Nodesets of VREFD at plus or minus 2.8 kV now return to the zero state at the slow corner with seed 14. The layout can still draw each leg as units in series, but the extracted netlist will then bring back the free nodes, so it needs the same check.

## VREF overshoot when EN rises

With VDDH already at 5.5 V, raising EN lifted VREF to 3.33 V against 2.231 V final at tt (the scratch core-and-divider deck used for the table below, tt models, 27 C). The start-up sense chain was then switched at its bottom, between the chain and kick. While EN was low, VREF sat at 0 V and held every chain device on, so the node above the switch charged to 4.64 V. When EN rose, that charge went into kick at once (kick peaked at 4.23 V), the injector pulled pgate far down, and every mirror ran at many times I_ref for about 100 ns until ngate caught up.

Two changes fix it. The enable switch now sits at the top of the chain, so no chain node holds charge while disabled. That alone left 13 to 17 % of overshoot at 5.5 V, because the chain current with VREF at 0 V grows about nine times from 3.0 to 5.5 V. The injector is also longer (0.42/10 instead of 0.42/4), which limits the kick current into pgate.

| Change | VREF peak over final, EN at 5.5 V (tt, slow, fast) | VREF within 2 % after EN, ss, 3.0 V, -40 C |
|---|---|---|
| first cut | 49.3, 47.5, 38.3 % | 1.2 us |
| switch at the top | 14.6, 17.0, 13.4 % | 3.3 us |
| switch at the top and a 0.42/4 NMOS diode clamping kick | none | no start in 70 us |
| switch at the top and MS3 four units | 25.6, 19.2, 13.5 % | |
| switch at the top and MS4 0.42/10 (kept) | 1.3, 0, 1.7 % | 4.6 us |

Note that the longer injector slows the core's wake-up at 3.0 V (VREF within 2 % of final 2.8, 4.6 and 2.1 us after EN at tt, slow and fast, against 0.58, 1.20 and 0.36 us in the first cut). We also tried the first cut's chain with two 0.42/2 NMOS diodes in series clamping kick instead. On the schematic it gave no VREF overshoot and woke within 0.75, 1.31 and 0.65 us. Drawn and extracted, it did not help the macro, though. The VOUT dip after a 300 ns EN low pulse at tt and 3.0 V stayed at 1.504 V (1.505 V with the kept version), and start-up at slow took 37.0 us against 35.7 us, so we kept the switch at the top.

The row enable_vref_peak holds the VREF peak within 5 % of its final value at every corner and at 3.0 and 5.5 V. In `signoff sim signoff/vdc.toml enable` at tt, slow and fast (schematic) the worst is 0.0026 % at fast and 5.5 V, and VOUT's enable_peak is unchanged (1.7988 V at slow). The startup bench at the three corners gives 33.0 us at worst (slow, 3.0 V, 5 mA), against 31.8 us before.

## Low state at ss with low passives

At ss with res and cap low, -40 C, the line sweep of the whole macro landed at 4.1 V on a state with VREF 0.64 V, VREFD 0.42 V and VOUT 0.70 V, while its neighbours at 4.05 and 4.15 V were normal. The node voltages of that point show ksource, the top of R, at 339 V. There the res_xhigh_po body is past the zero of its voltage coefficient, has a negative resistance and sources about 2 mA into ksource, which M18 and the reversed M2 units take. It is another false solution of the resistor model, like those above, and nothing in the cell can drive a node there.

A transient from that state (.ic on every core node, VREFD and VOUT, VDDH held at 4.1 V, same crossing) stays in it for 60 us, because it is an equilibrium of the model whatever the start-up does. With ksource started anywhere from 0 to 200 V and every other node as in the state, the core leaves it and VOUT reaches 1.844 V within the same 60 us. From 250 V up it stays. These runs were made with the start-up circuit before the change above.

The row second_state_exit starts the whole macro in that state at every corner, with the PMOS-side nodes taken relative to VDDH and ksource at 3.0 V, and holds VOUT inside the window 60 us later at 3.0, 4.1 and 5.5 V. At slow (ss, 3.0 V, -40 C) it gives 1.7936 to 1.7988 V (schematic). The sweep landing on the false solution depends on gmin stepping between sweep points. With the changed start-up the same sweep still lands on it at 4.1 V, so the DC benches must keep an operating point that a transient confirms. A 1 ms supply ramp from 0 to 5.5 V of the core and divider at the same crossing stays on the intended state throughout (VREF 2.3622 V at 3.0 V, 2.3632 V at 4.1 V, ksource at most 60 mV), as did the 10 us ramps of the sections above.

## VREF lost on a fast supply fall

VDDH falling from 5.5 to 3.0 V in 1 us at ss and -40 C took VREF from 2.30 to 1.29 V over 11 us, and VOUT stayed below 1.62 V for 16 us at no load and 21 us at 5 mA (down to 0.495 V at 5 mA in a run that starts from the operating point at 3.0 V and steps up and back, schematic of vdc_ea with the extracted core). The PMOS mirror gates (pgate) and the cascode gates (pcasc) have most of their capacitance to ground, through the resistor strips and the wiring, so they lag a falling VDDH. The mirrors then lose their VSG, the beta-multiplier's current collapses, and the start-up has to restart it. Two MIM capacitors from VDDH to pgate and to pcasc (30 x 30 um, about 1.8 pF each) make both gates ride on the supply. With the drawn capacitors in the extracted core, the same deck keeps VOUT at or above 1.636 V at 5 mA and 1.682 V at no load through the 2.5 V fall. On the way, either capacitor alone (1 pF) gave 1.194 V (pgate) and 1.533 V (pcasc), and 1 pF each gave 1.616 V. The capacitors add nothing at DC, and ref_drift_extracted read 147.99 ppm/C at fast as before. They were taken out again, because with them VREF overshot by 33 % (fast) to 61 % (slow) when EN rose at 5.5 V (row enable_vref_peak, at most 5 %), and start-up at slow, 3.0 V and no load took 46.3 us against 39.7 us without them (CI run of commit d7837e1). Either capacitor alone, and 1 pF each, overshot as well (8 to 49 %). The extra charge on pgate and the slow settling of pcasc through the bias resistors upset the start-up kick, and a start-up that tolerates them is not designed yet. The fast supply fall therefore still takes VREF down at slow (doc/sweeps.md, "Supply steps").

## Drift with the kit's res_xhigh_po coefficient

The length repair (scripts/xhigh_repair.py) took tc1 = -1.47e-3 - 5e-7 xhigh_rs about 25 C, which is -2.47e-3 /K at tt, -2.62e-3 at slow and -2.32e-3 at fast. The kit's card gives the body tc1 = -1.47e-3 and tc2 = 2.7e-6 on the body's own line. The -5e-7 term sits on the card's `.model resbody` line, which no element uses, and there it multiplies the corner fraction var_mult (0 at typical, +-0.15), not the sheet. So the repair's slope was 1.7 times the kit's, I_ref rose too fast with temperature, and M13 (then 1.15/5) had been sized for equal VREF at -40 C and 125 C against that slope. The per-corner netlists, the drift bench, the sheet rows, the script's tests and the model's VREF fit all carried it. The drift bench ran each corner at its own supply only, so ss at 5.5 V, where the margin is least, was never read.

The repair now uses the card's body coefficient at every corner. With M13 unchanged, the drawn core's drift bench (`signoff sim signoff/vdc_core.toml drift --at vdd=3.0,5.5`, extracted) read 183.6 and 185.3 ppm/C at tt, 247.8 and 250.2 ppm/C at slow and 114.3 and 115.5 ppm/C at fast, at 3.0 and 5.5 V. The new project row ref_drift_supply_ends missed at slow and 5.5 V, where VREF fell from 2.3144 V at -40 C to 2.2211 V at 125 C. VREF at the fast corner's own 125 C also fell by 53 mV (2.2658 to 2.2129 V at 5.5 V). That moves VOUT at trim code 8 about 41 mV lower, and the code-8 rows at fast had less margin than that (load_apply_hot 14.9 mV, load_release_margin 15.9 mV).

A longer M13 raises its overdrive, which grows with I_ref/(mu R) and so with temperature, and tilts VREF up at the hot end. The same bench on the schematic (`--schematic`) with M13 at 1.15 um and four lengths, worse supply for the drift and VREF at each corner's own temperature:

| M13 length | Drift tt | Drift slow | Drift fast | VREF tt, 27 C, 5.5 V | VREF slow, -40 C, 3.0 V | VREF fast, 125 C, 5.5 V |
|---|---|---|---|---|---|---|
| 5 um | 185.3 ppm/C | 250.2 ppm/C | 115.5 ppm/C | 2.2302 V | 2.3126 V | 2.2128 V |
| 5.5 um | 138.7 ppm/C | 197.6 ppm/C | 81.3 ppm/C | 2.2517 V | 2.3259 V | 2.2501 V |
| 6 um | 103.5 ppm/C | 153.1 ppm/C | 78.3 ppm/C | 2.2721 V | 2.3385 V | 2.2856 V |
| 6.5 um | 76.4 ppm/C | 117.9 ppm/C | 111.8 ppm/C | 2.2916 V | 2.3506 V | 2.3195 V |
| before, M13 5 um with the former coefficient (extracted) | 105.6 ppm/C | 123.1 ppm/C | 148.0 ppm/C | 2.2305 V (5.0 V) | 2.2993 V | 2.2658 V |

Every length from 5.5 um meets the row, and 6.5 um gives the lowest drift, but VREF at the corners' own temperatures rises with the length, and the rows at trim code 8 (load and supply steps, EN pulses, open TRIM pins) see that shift at about 0.78 times in VOUT. At 6.5 um VOUT at fast would rise about 42 mV, past the margin of load_release_margin. We took 5.7 um, where VREF at fast and 125 C is within 2 mV of its earlier value, and VREF at tt (27 C) and at slow (-40 C) is about 30 mV higher, which puts VOUT at code 8 about 23 mV higher there. The CI run of commit 93b4629 (`.ci/run` on a clean clone) read the drawn core at 3.0 and 5.5 V (extracted):

| Corner | Drift at 3.0 V | Drift at 5.5 V | VREF at 27 C, 5.5 V | VREF, -40 to 125 C, 5.5 V |
|---|---|---|---|---|
| tt | 122.32 ppm/C | 123.97 ppm/C | 2.2600 V | 2.2514 to 2.2976 V |
| slow | 174.90 ppm/C | 177.41 ppm/C | 2.2860 V | 2.2659 to 2.3328 V |
| fast | 68.76 ppm/C | 69.91 ppm/C | 2.2435 V | 2.2425 to 2.2684 V |

ref_drift_supply_ends is met at every corner and both supply ends, with 72.6 ppm/C to spare at slow and 5.5 V, and ref_drift reads 174.9 ppm/C at worst. VREF is highest at -40 C at every corner, so the two ends are not equal. In the same run every whole-macro row that had been met stayed met. The tightest is line_step_max at slow and 3.0 V, 1.9714 V against 1.98 V. Of the listed rows, load_apply_margin moved from 1.6229 V (tt, 3.0 V) to 1.6314 V (fast, 3.0 V), psrr_peak from -0.214 to -0.209 dB and psrr_100k_stretch from 0.161 to 0.192 dB, all against the run of commit d7837e1 with the former coefficient. drift_typical_supply_stretch reads 176.8 ppm/C at slow and 5.0 V; with the card's coefficient and M13 at 5 um the drift bench read 247.8 and 250.2 ppm/C at slow and 3.0 and 5.5 V (above), so the longer M13 lowers it.
