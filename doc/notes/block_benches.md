# Block benches

The benches in benches/block include a model header from build/models and run from their own folder with `ngspice -b NAME.sp`. `make models` writes the headers from the PDK's continuous models. For the other corners we run copies with the header and the parameters changed:

| Corner | Header | .temp | IBTB |
|---|---|---|---|
| tt | build/models/tt.spice | 27 | 1u |
| slow | build/models/slow.spice | -40 | 0.39u |
| fast | build/models/fast.spice | 125 | 3.1u |
| tt with mismatch | build/models/tt_mm.spice | 27 | 1u |

Every bench sweeps VDDH over 3.0 and 5.5 V itself, so the slow and fast runs also cover the crossings. The core and the reference divider hold res_xhigh_po, whose temperature coefficient ngspice drops, so their block benches are only good at 27 C. At other temperatures use the repaired netlists in build/CORNER.

## Comparisons in the control language

In a `let` line, `>` and `<` are taken as output redirection. An early version of test_ctrl.sp and test_inbuf.sp wrote files named after the right-hand side and computed its checks on truncated expressions. The benches now use `gt` and `lt` throughout.

## Mismatch seeds

`set rndseed=N` in the run folder's .spiceinit did not make the draws of the tt_mm header repeat. The draws made while the deck is parsed follow `.option seed=N` in the deck instead, which gives the same values on every run (checked on a one-resistor deck with agauss, twice with seed 7 and once with seed 8). The mismatch figures in vdc_testbuf.md that predate this were taken as 20 random draws and are not repeatable. signoff's own sample runs set the seed for each sample.

## Benches that need the compatible mode

newton_fold.sp shows a DC sweep failure that appears only in the HSPICE-compatible mode of the sign-off runs. Run it from a scratch folder whose .spiceinit holds `set ngbehavior=hsa`, with the include path adjusted, and count the "Starting dynamic gmin stepping" notes in the log (`ngspice -b -o run.log newton_fold.sp`). The DC convergence note has the figures.
