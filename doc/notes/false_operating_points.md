# False operating points of the res_xhigh_po model

The body resistance of the PDK's res_xhigh_po model carries a voltage coefficient of -1e-3 per volt, so a segment's resistance falls to zero near 1 kV across it. The netlist then has solutions with the divider taps at kilovolts, VREF clamped by junctions near -0.9 V and VOUT anywhere from -0.5 V to VDDH. ngspice reached them in two ways while the reference divider was a string of twenty units with free nodes between them.

| Case | Where it was seen | Fix |
|---|---|---|
| Operating point at t = 0 of a power-up transient, all sources at 0 V | `enable` at slow, 3.0 and 5.5 V: VREFD at -2815 V, VOUT at -0.42 V and 5.50 V | every power-up transient runs with `uic`, so it starts from all nodes at 0 V |
| Dynamic gmin stepping after direct Newton iteration fails | `vout_trim` at tt, 125 C and 4.0 V: VOUT at 4.00 V, and mismatch sample 1 aborted with a 1.6e169 power | vdc_refdiv is now two long segments with junction clamps on VREFD (see the core's note), so there are no free nodes left to wander |

Both cases appeared only in sign-off runs, whose ngspice runs in the HSPICE-compatible mode (`hs a`). The same decks run by hand without that mode converged to the intended state, so a hand rerun needs `set ngbehavior=hsa` in the run folder's .spiceinit to see them.

We first replaced gmin stepping with source stepping (`gminsteps=0`), which fixed both vout_trim decks above. The next sign-off run showed that it is worse elsewhere. Direct Newton iteration fails at nearly every point of the `line` sweep at slow, and source stepping then either failed or returned states with VREFD 0.1 to 0.3 V low, so the line regulation read 632 mV and one vout_trim point read 1.55 V. Dynamic gmin stepping with the new divider gave sane values at all 51 points of that sweep and in every vout_trim deck of tt, slow and mismatch samples 1, 7 and 18, so the sign-off options are back to `itl1=500` alone.

After the `uic` change, `signoff sim signoff/vdc.toml enable --corner slow` gave 1.827 and 1.839 V peaks.

The change of vdc_refdiv to two segments broke the `sheet` bench, which looked for the old bottom unit by its instance name and failed with "no xrl13". It now measures the lower leg (xrlower), and gave 1990.1, 2717.9 and 1350.8 ohm/sq at tt, slow and fast (with the repair's former coefficient, see the core's note, "Drift with the kit's res_xhigh_po coefficient").

## A trim code read on a point that is not a solution

In the CI run of commit a482120, after M13 was lengthened, the trim search at slow read 1.65323 V at code 9 between 1.78375 V at code 8 and 1.84525 V at code 10, and so chose code 8. That point had VREF at 2.2808 V but VREFD at 1.3855 V, a ratio of 0.6075 where the two legs give 0.650. It is not a state of the circuit: the same deck rerun by hand (with `set ngbehavior=hsa`) gave the same 1.65323 V, a second `op` at the same code gave 1.81398 V with VREFD at 1.48579 V, and a third gave 1.65323 V again. Every one of these operating points ends in dynamic gmin stepping, which stops at a point that depends on where it started (dc_convergence in signoff/pending).

The benches that read the macro's operating points (vout_trim's trim search and sweep, and so function, op_vs_tran, model and the temp_fine sweep) now take each point through `vdcsim.solved_op`: the point is solved again while VREFD/VREF is more than 0.005 off the ratio of the divider's legs, four times at most, and the bench fails if it is still off. The model bench's loop and macro runs do the same. The ratio was first a fixed 0.65, which stopped the model bench with an error under the planted divider fault in the CI run of commit 93b4629 (doc/notes/vdc_model.md, "Planted fault"), so it is now read from the legs of the netlist that is simulated (`vdcsim.divider_ratio`). The line bench no longer solves operating points: it ramps the supply in a transient from rest (doc/notes/dc_convergence.md).
