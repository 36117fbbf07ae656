# Range crossings

The locked corners pair slow process with low supply, cold and high passives, and fast process with high supply, hot and low passives. The specification's ranges allow other pairings, so each block's short benches are run once more, outside CI, at five crossings:

| Crossing | Process | VDDH | Temperature | res and cap | xhigh_rs | vio |
|---|---|---|---|---|---|---|
| ff_3v0_hot | ff | 3.0 V | 125 C | low | 1700 ohm/sq | 1.98 V |
| ss_5v5_cold | ss | 5.5 V | -40 C | high | 2300 ohm/sq | 1.62 V |
| ss_3v0_hot | ss | 3.0 V | 125 C | high | 2300 ohm/sq | 1.62 V |
| ss_rclow_cold | ss | 3.0 V | -40 C | low | 1700 ohm/sq | 1.62 V |
| ff_rchigh_hot | ff | 5.5 V | 125 C | high | 2300 ohm/sq | 1.98 V |

xhigh_rs follows the res setting and vio follows the process, as in the locked corners. The configuration is benches/crossings/crossings.toml, which copies the cells and benches of the sign-off configuration and the rows that those benches print. It sits outside signoff/, so CI does not run it, and `signoff sim` reads it without a limits file of its own name. `make crossings` builds the per-corner res_xhigh_po netlists for the five crossings with scripts/xhigh_repair.py and runs every bench once at every crossing, in two lanes of one ngspice each, with logs in build/crossings.

## Results

The figures below are from `signoff sim benches/crossings/crossings.toml BENCH --corner CROSSING -j 1` for each bench and crossing, run in five lanes of one ngspice each on the circuits of commit adf270f (the drawn core's extracted netlist, every other block from its schematic). `make crossings` runs the same commands in two lanes. Where a row covers two loads or supplies, the worst is given. Bold figures miss.

| Row | Limit | ff_3v0_hot | ss_5v5_cold | ss_3v0_hot | ss_rclow_cold | ff_rchigh_hot |
|---|---|---|---|---|---|---|
| vout_window | 1.62 to 1.98 V | 1.839 V | 1.828 V | 1.828 V | 1.863 V | 1.855 V |
| op_vs_tran | at most 2 mV | 0.0003 mV | 0.0028 mV | 0.0028 mV | **890.1 mV** (0.0008 mV with the 50 ns step) | 0.0013 mV |
| ref_drift | at most 250 ppm/C | 148.5 ppm/C | 125.9 ppm/C | 123.1 ppm/C | 187.2 ppm/C | 172.9 ppm/C |
| line_reg | at most 15 mV | 6.815 mV | 3.923 mV | 4.726 mV | 3.79 mV | 8.162 mV |
| loop_pm | at least 45 deg | 58.33 deg | 67.91 deg | 58.59 deg | 67.92 deg | 58.21 deg |
| load_apply | at least 1.62 V | 1.629 V | 1.69 V | 1.628 V | 1.728 V | **1.519 V** |
| load_release | at most 1.98 V | 1.946 V | 1.909 V | 1.96 V | 1.958 V | 1.826 V |
| startup | at most 50 us | 20.06 us | 28.55 us | 26.96 us | 28.57 us | 21.33 us |
| startup_peak | at most 1.98 V | 1.771 V | 1.798 V | 1.784 V | 1.843 V | 1.679 V |
| startup_final | 1.62 to 1.98 V | 1.769 V | 1.798 V | 1.783 V | 1.843 V | 1.676 V |
| enable_peak | at most 1.98 V | 1.771 V | 1.798 V | 1.784 V | 1.843 V | 1.68 V |
| enable_vref_peak | at most 5 % | 0.002119 % | 0 % | 0.001226 % | 4.234e-05 % | 0.001405 % |
| second_state_exit | 1.62 to 1.98 V | 1.771 V | 1.798 V | 1.784 V | 1.843 V | 1.679 V |
| ota_headroom | at least 0.5 V | 1.359 V | 3.185 V | 1.136 V | 0.5893 V | 3.984 V |
| atest_vref | at most 10 mV | 0.817 mV | 0.222 mV | 0.688 mV | 0.244 mV | 0.795 mV |
| atest_pm | at least 45 deg | 67.81 deg | 68.11 deg | 76.67 deg | 57.21 deg | 78.74 deg |
| modes_no_enable | 0 | 0 | 0 | 0 | 0 | 0 |
| modes_word_taken | 0 | 0 | 0 | 0 | 0 | 0 |
| function | 1.62 to 1.98 V | 1.832 V | 1.829 V | 1.815 V | 1.813 V | 1.831 V |
| function_sink | 0.85 to 1.15 mA | 1.097 mA | 0.9213 mA | **0.8202 mA** | **1.198 mA** | **0.8405 mA** |
| function_test_mode | 0 | 0 | 0 | 0 | 0 | 0 |
| en_fall_vout | at least 1.62 V | **1.569 V** | 1.67 V | **1.6 V** | **1.353 V** | **1.566 V** |
| en_fall_shunt | at most 10 uA | **531.1 uA** | **1007 uA** | **722 uA** | **903.8 uA** | **368 uA** |
| en_fall_junction | at most 0.3 V | 0 V | 0 V | 0 V | 0 V | 0 V |

The worst point of the trimmed sweep was at 5.5 V and no load at every crossing, at 125 C for ff_3v0_hot and ss_rclow_cold and at -40 C for the others.

An earlier run on commit 5a9c87d, before the loop repairs and before the core was drawn, read line_reg 1149 mV at ss_rclow_cold (the sweep landed on a false state of the core at 4.1 V), line_reg 16.06 mV at ff_rchigh_hot, and load_apply 1.5764 V at ff_3v0_hot, 1.5843 V at ss_3v0_hot and 1.5307 V at ff_rchigh_hot. The undervoltage mirror and the second cascode of the loop repairs brought the first four inside their limits.

## Misses

- op_vs_tran at ss_rclow_cold: the transient from rest (then with a 100 ns time step) threw the top of R to 220 V during the start-up kick, onto the false branch of the res_xhigh_po body, and settled at VOUT 0.973 V. The same deck with a 50 ns step starts normally and ends at 1.8631 V, equal to the operating point, so the bench now uses the start-up bench's step. Rerun with the new step on commit bf7e8eb, the row reads 0.0008 mV at ss_rclow_cold.
- load_apply at ff_rchigh_hot: the dip on a 5 mA step in 1 us reaches 1.519 V. VOUT sits at 1.68 V there before the step, so it has the least room, and the pass device has the least drive. It is listed with load_apply_margin in signoff/pending.
- function_sink at ss_3v0_hot, ss_rclow_cold and ff_rchigh_hot: the sink follows the res_high_po sheet and its temperature coefficient, which no length can hold inside the window (see the vdc_out notes). It is listed as sink_crossings.
- en_fall_vout and en_fall_shunt at every crossing: the restart after a 300 ns EN low pulse, listed with the same rows at the locked corners. The shunt stays off while EN falls and the junction row is met everywhere.
