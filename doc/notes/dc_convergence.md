# DC convergence of the macro

Every DC sweep of the whole macro needs dynamic gmin stepping at each point after the first, because direct Newton iteration does not converge from the previous point. gmin stepping then finds the point, usually in the intended state. At some points it has landed in another state (see the false operating points note), so any figure read from an operating point could belong to a state that a powered-up chip never reaches. This note records what we know about the failure and the row that guards the operating-point figures against it.

## What stops Newton

All runs below are on the schematic at tt, 27 C, with the sign-off netlist of commit e815161 copied into a scratch folder and run by hand with `set ngbehavior=hsa`. A run counts the "Starting dynamic gmin stepping" notes of an 11-point or 5-point sweep.

| Case | Points that needed gmin stepping |
|---|---|
| line sweep 3.0 to 3.5 V at 1 mA, as the `line` bench | 11 of 11 |
| the same with itl2 = 1000 | 11 of 11 |
| the same, 5 points, with abstol 1e-9, vntol 1e-4 or reltol 1e-2 | 5 of 5 in each |
| the same, 5 points, 1 GOhm from every node to VSS | 5 of 5 |
| the same without the HSPICE-compatible mode | 3 of 11 |
| sweep of a dummy source on its own resistor, circuit unchanged between points | 5 of 5 (3 of 5 without the compatible mode) |
| the dummy sweep on vdc_core and vdc_refdiv alone | 5 of 5 |
| the dummy sweep on vdc_ea and vdc_out alone, ideal VREFD, bias and trim levels | 5 of 5 |
| the dummy sweep on one g5v0d10v5 NMOS diode | 0 of 5 |
| the dummy sweep on two res_high_po units and a MIM capacitor | 0 of 5 |
| an `op` at 3.05 V with every node set by .nodeset to the 3.0 V solution, gmin and source stepping off | converged |

The dummy sweep is the telling case. Nothing in the circuit changes between its points, yet Newton started from the solution of the previous point does not converge, while Newton from the same values given as node sets (which first solves with the nodes held) does. Neither iteration limits nor tolerances change it, so it is not a slow approach to the solution.

We then cut the blocks down with the same dummy sweep:

| Case | Points that needed gmin stepping |
|---|---|
| vdc_core alone, with its res_xhigh_po replaced by a res_high_po of similar value | 0 of 5 |
| the whole macro with that change | 5 of 5 |
| vdc_out alone, PG from a source | 0 of 5 |
| vdc_ea alone, VOUT and VFB from sources | 5 of 5 |
| vdc_ea with only its bias, input pair, folded cascode and NMOS cascode mirror, amp held by a source | 5 of 5 |
| the same without Xnc_fb (Xnm_fb straight to mirror) | 0 of 5 after the first point |
| four transistors: a PMOS source (8/4, VSG 1.0 V) and PMOS cascode (16/1) into a cascoded NMOS diode (16/4 over 4/4) | 5 of 5 |
| the same four with any one of them replaced (an ideal current of the same 73 nA, or a short) | 0 of 5 |
| the same four without the HSPICE-compatible mode | 0 of 5 |
| the same four with the source at VSG 1.1 V, W 4 um or VDDH 5.0 V | 0 of 5 |

So there is not one element of vdc_ea or vdc_out that stops Newton. The smallest case is a folded-cascode branch of four g5v0d10v5 devices, at some bias points and only in the HSPICE-compatible mode that sign-off runs use. The folded cascode of vdc_ea (Xtop_fb, Xpc_fb, Xnc_fb, Xnm_fb and the ref side) and the cascoded mirrors of vdc_core are this structure, and the core's res_xhigh_po body is a second cause in the core. The four-transistor deck is kept as benches/block/newton_fold.sp, which must be run from a folder whose .spiceinit holds `set ngbehavior=hsa` (5 of 5 points fall back to gmin stepping, 1 of 5 without that line). Since the fault follows the simulator mode and the bias rather than a device we can resize, the sweeps keep gmin stepping and the row below checks the figures that rest on it.

## Row op_vs_tran

The command bench benches/op_vs_tran.py runs the tester's trim search and the trimmed sweep of `vout_trim` at the corner, takes the point with the least margin to the 1.62 to 1.98 V window, and computes VOUT there twice: by `op`, and as the mean of the last 20 us of a 300 us transient from rest (every node at 0 V, `uic`, 10 us supply ramp, EN tied to VDDH). It fails where the transient still moves by more than 0.2 mV between 250 and 300 us. The row allows 2 mV between the two, at every corner, so a figure read from an operating point is shown to be the state that the chip powers up into.

| Corner | Worst point | VOUT by op | VOUT from rest | Difference |
|---|---|---|---|---|
| tt | 125 C, 5.5 V, no load, code 10 | 1.85024 V | 1.85024 V | 0.004 mV |
| slow | -40 C, 5.5 V, no load, code 9 | 1.8292856 V | 1.8292880 V | 0.0024 mV |
| fast | 125 C, 5.5 V, no load, code 10 | 1.8536003 V | 1.8536000 V | 0.0003 mV |

The figures are from `signoff sim signoff/vdc.toml op_vs_tran --corner CORNER` (schematic), at tt on commit 9b68293 and at slow and fast on commit 98556f4, where the bench prints VOUT with seven decimals. The five crossings gave 0.0003 to 0.0024 mV (see the crossings notes).

## Time step of the transient

At the crossing of ss with low passives, the worst point sat at 125 C and 5.5 V, and the transient from rest then used a 100 ns maximum step. The start-up kick threw the top of R to 220 V in one step, past the zero of the res_xhigh_po body's voltage coefficient, and the macro settled at VOUT 0.973 V against 1.8631 V by op. With a 50 ns or 20 ns step the same deck starts normally and ends on the operating point. The bench now uses the start-up bench's step (20 ns, at most 50 ns), and the crossing reads 0.0008 mV. Note that a state like this one is a false solution of the resistor model, which no physical node of the core can reach, and that a coarse step can still find it.

## The line bench as a supply ramp

The line bench was a DC sweep of VDDH from 3.0 to 5.5 V in 0.05 V steps. Every point needed gmin stepping, so a run took about six minutes on a quiet machine (355 s at tt), and its 23 runs were the largest part of CI, which then outgrew its time. In mismatch samples 3 and 6 the sweep also landed on a false state of the reference divider at single points (65.4 and 127.0 mV, row line_reg_mismatch).

The bench now starts the macro from rest at 3.0 V and ramps VDDH to 5.5 V over 20 ms in one transient, and reads the highest and lowest VOUT over the ramp. The state is the one a chip reaches, with no operating point solved. A run takes about 50 s. Runs with `signoff sim signoff/vdc.toml line` from a scratch copy of the project (schematic, extracted core, 1 mA):

| Case | dvout |
|---|---|
| DC sweep, tt | 3.282 mV |
| ramp of 1 ms, 0.5 us step, tt | 8.512 mV |
| ramp of 2 ms, 0.5 us step, tt | 5.894 mV |
| ramp of 20 ms, 5 us step, tt / slow / fast | 3.617 / 4.101 / 5.413 mV |
| ramp of 20 ms, 2.5 us step, tt / slow / fast | 3.508 / 4.233 / 5.479 mV |
| ramp of 20 ms, 5 us step, tt, 20 mismatch samples | 1.840 to 4.683 mV |

The excess over the DC figure scales with the supply's slope (5.2 mV at 1 ms, 2.6 mV at 2 ms), so the 20 ms ramp reads the DC change plus a few tenths of a millivolt that the slope adds. Which inner node carries that slope term was not probed. Halving the time step moves the figure by at most 0.13 mV. With no false state, every mismatch sample is inside the row, and line_reg_mismatch is met.
