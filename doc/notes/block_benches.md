# Block benches of the test path

The benches in benches/block include the tt model header and run from their own folder with `ngspice -b test_NAME.sp`. For the other corners we ran copies with the header and the parameters changed:

| Corner | Header | .temp | IBTB |
|---|---|---|---|
| tt | /tmp/vdc_hdr/tt.spice | 27 | 1u |
| slow | /tmp/vdc_hdr/slow.spice | -40 | 0.39u |
| fast | /tmp/vdc_hdr/fast.spice | 125 | 3.1u |

Every bench sweeps VDDH over 3.0 and 5.5 V itself, so the slow and fast runs also cover the crossings. None of these cells uses res_xhigh_po, so no length repair is needed.

## Comparisons in the control language

In a `let` line, `>` and `<` are taken as output redirection. An early version of test_ctrl.sp and test_inbuf.sp wrote files named after the right-hand side and computed its checks on truncated expressions. The benches now use `gt` and `lt` throughout.

## Mismatch seeds

With `set rndseed=N` in the run folder's .spiceinit, the draws of the tt_mm header were still different on every run, both for the test buffer and for a one-resistor deck with agauss. The variable was set (echo showed it), and sgauss in the control section did repeat, but the draws made while the deck is parsed did not. Adding `setseed`, a call of sgauss in .spiceinit, `-D rndseed=N` or a private spinit did not help either. Until this is solved, a "20 seed" run on this machine is 20 random samples, which is still a fair estimate of the spread but is not repeatable.
