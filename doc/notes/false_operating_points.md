# False operating points of the res_xhigh_po model

The body resistance of the PDK's res_xhigh_po model carries a voltage coefficient of -1e-3 per volt, so a segment's resistance falls to zero near 1 kV across it. The netlist then has solutions with the divider taps at kilovolts, VREF clamped by junctions near -0.9 V and VOUT anywhere from -0.5 V to VDDH. ngspice reaches them in two ways.

| Case | Where it was seen | Fix |
|---|---|---|
| Operating point at t = 0 of a power-up transient, all sources at 0 V | `enable` at slow, 3.0 and 5.5 V: VREFD at -2815 V, VOUT at -0.42 V and 5.50 V | every power-up transient runs with `uic`, so it starts from all nodes at 0 V |
| Dynamic gmin stepping after direct Newton iteration fails | `vout_trim` at tt, 125 C and 4.0 V: VOUT at 4.00 V; mismatch sample 1 aborted with a 1.6e169 power | `gminsteps=0` in the sign-off options, so ngspice falls back to source stepping, which ramps the supplies from zero as a power-up does |

Both cases appeared only in sign-off runs, whose ngspice runs in the HSPICE-compatible mode (`hs a`). The same decks run by hand without that mode converged to the intended state, so a block bench must set `set ngbehavior=hsa` in the run folder's .spiceinit to see them.

After the fix, `signoff sim signoff/vdc.toml enable --corner slow` gave 1.827 and 1.839 V peaks, and the failing deck of sample 1 printed all eight VOUT points between 1.8406 and 1.8434 V.
