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

All figures are from `make crossings` on commit 5a9c87d (schematic), which ran `signoff sim benches/crossings/crossings.toml BENCH --corner CROSSING -j 1` for each bench and crossing. Where a row covers two loads, the worst is given.

| Row | Limit | ff_3v0_hot | ss_5v5_cold | ss_3v0_hot | ss_rclow_cold | ff_rchigh_hot |
|---|---|---|---|---|---|---|
| vout_window (op_vs_tran.vout_worst) | 1.62 to 1.98 V | 1.8536 V | 1.8293 V | 1.8293 V | 1.8708 V | 1.8566 V |
| op_vs_tran | at most 2 mV | 0.0003 mV | 0.0024 mV | 0.0024 mV | 0.0007 mV | 0.0011 mV |
| ref_drift | at most 250 ppm/C | 148.5 | 126.0 | 123.6 | 187.1 | 172.8 |
| line_reg, 1 mA | at most 15 mV | 13.52 mV | 4.12 mV | 8.82 mV | **1149 mV** | **16.06 mV** |
| loop_pm | at least 45 deg | 58.6 deg | 66.9 deg | 58.8 deg | 68.2 deg | 59.3 deg |
| load_apply | at least 1.62 V | **1.5764 V** | 1.7228 V | **1.5843 V** | 1.7151 V | **1.5307 V** |
| load_release | at most 1.98 V | 1.9453 V | 1.9078 V | 1.9592 V | 1.9590 V | 1.8244 V |
| startup | at most 50 us | 18.5 us | 25.0 us | 24.9 us | 23.4 us | 20.2 us |
| startup_peak | at most 1.98 V | 1.7711 V | 1.7988 V | 1.7845 V | 1.8429 V | 1.6962 V |
| startup_final | 1.62 to 1.98 V | 1.7691 V | 1.7978 V | 1.7830 V | 1.8429 V | 1.6805 V |
| enable_peak | at most 1.98 V | 1.7712 V | 1.7988 V | 1.7845 V | 1.8429 V | 1.6962 V |
| ota_headroom, 5 mA | at least 0.5 V | 1.359 V | 3.185 V | 1.136 V | 0.589 V | 3.984 V |
| atest_vref | at most 10 mV | 0.817 mV | 0.222 mV | 0.687 mV | 0.244 mV | 0.794 mV |
| atest_pm | at least 45 deg | 67.4 deg | 67.8 deg | 76.4 deg | 56.8 deg | 78.4 deg |
| modes_no_enable, modes_word_taken | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| function | 1.62 to 1.98 V | 1.8301 to 1.8314 V | 1.8283 to 1.8294 V | 1.8132 to 1.8150 V | 1.8124 to 1.8127 V | 1.8332 to 1.8490 V |
| function_sink | 0.85 to 1.15 mA | 1.096 mA | 0.9215 mA | **0.8201 mA** | **1.198 mA** | **0.8443 mA** |
| function_test_mode | 0 | 0 | 0 | 0 | 0 | 0 |

The worst point of the trimmed sweep was at 5.5 V and no load at every crossing, at 125 C for ff_3v0_hot and ss_rclow_cold and at -40 C for the others. The trim codes were 10, 9, 9, 7 and 13.

## Misses

- line_reg at ss_rclow_cold: the sweep landed in a second state of the core (VOUT down to 0.698 V against up to 1.847 V), so the figure is not a line change.
- line_reg at ff_rchigh_hot: 16.06 mV. VOUT sits at 1.668 to 1.684 V there.
- load_apply at ff_3v0_hot, ss_3v0_hot and ff_rchigh_hot: the dip on a 5 mA step in 1 us reaches 1.576, 1.584 and 1.531 V. Every crossing at 125 C misses, and the locked fast corner meets it by 0.6 mV.
- function_sink at ss_3v0_hot, ss_rclow_cold and ff_rchigh_hot: the sink follows the res_high_po sheet and its temperature coefficient, which no length can hold inside the window (see the vdc_out notes).
