# Load step and the time step

The load-step bench applies 5 mA over 1 us and removes it over 1 us. Until now it ran with a 20 ns maximum step, and load_apply read 1.6304 V at tt, about 10 mV inside the limit. The datasheet's load-edge sweep ran the same stimulus with a 5 ns step and read 1.6079 V, so we checked the dip against the step on the circuits of commit 79a1c5e at tt (5.0 V, 27 C), 1 us edges:

| Maximum step | VOUT minimum while the load comes on | VOUT maximum while it is held |
|---|---|---|
| 20 ns | 1.6224 V | not measured |
| 2 ns | 1.6047 V | 1.9813 V |
| 0.5 ns | 1.6038 V | 1.9821 V |

The 20 ns row comes from a copy of the load-edge deck. The CI bench, with the same maximum step and a 10 ns print step, read 1.6304 V, so at 20 ns the figure also moves with the print step. The 2 ns and 0.5 ns figures agree within a millivolt, so the bench now runs at 2 ns, and it also prints the highest VOUT while the load is held (vout_apply_max, project row load_apply_peak).

A run that probed the loop's inner nodes showed why the step matters. The 200 pF carries the first 110 ns of the ramp alone, and VOUT falls 134 mV before the pass gate moves. The undervoltage boost trips about 40 ns into the ramp and pulls the pass gate down 60 ns later. The pass current then overshoots and VOUT rises to 1.98 V within 70 ns, the overvoltage path and the shunt pull it back, and the two boosts alternate in a cycle of about 470 ns until the ramp ends. Each event lasts tens of nanoseconds, which a 20 ns step cannot follow.

With the 2 ns step, load_apply is missed at tt (1.6044 V) and at fast (1.6123 V), load_apply_hot at fast and 3.0 V (1.5978 V), and load_apply_peak at fast (2.0505 V). They are listed in signoff/pending. The boost is not reworked yet: one direction is a faster, proportional undervoltage boost that pulls the pass gate directly and cannot overshoot.

## Rework of the undervoltage boost

The boost was reworked as doc/notes/vdc_ea.md ("Load applied in 1 us") describes. Half of it now pulls PG directly and half moves amp, and the detector pair's VFB side draws its current from VOUT. With the 2 ns step, the CI run of commit d7837e1 reads 1.6378 V at tt, 1.6858 V at slow and 1.6573 V at fast while the load comes on (1.6349 V at fast and 3.0 V), and the highest VOUT while the load is held is the regulated value at every corner, so the relaxation cycle is gone. The dip still comes within 20 mV of the window at tt and at fast and 3.0 V, which the project row load_apply_margin records.
