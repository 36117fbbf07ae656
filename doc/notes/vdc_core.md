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

VREF overshoots during start-up, to 2.95 V on the supply ramp and to 4.9 V when ENH rises with VDDH at 5.5 V. It did so before this change as well.
