# vdc_core layout notes

The core is drawn by layout/vdc_core.tcl, which `make layout` runs in Magic. It places the kit's device generators (nfet_g5v0d10v5, pfet_g5v0d10v5, res_xhigh_po_0p69, res_high_po_0p35 and cap_mim_m3_1) in rows and wires them with straight metal, and writes build/layout/vdc_core.mag and vdc_core.gds. The schematic ip/vdc_core.sp stays the LVS reference. It lost its estimated wire loads once the layout existed, since LVS refuses ideal capacitors and the extraction now gives the real ones. The picture is doc/vdc_core_layout.png, made by `make png` (scripts/layout_png.py).

## Floorplan

The cell is 89.0 um wide and 369.9 um tall (32,927 um2). The rows run from top to bottom in this order, each left-aligned against the wiring margin:

| Row | Devices, left to right |
|---|---|
| PMOS mirror, 8/4 | dummy, M14a, M7a, M5, M15, M6, M7b, M14b, dummy |
| PMOS cascodes, 8/1 | dummy, M16a, M11a, M9, M17, M10, M11b, M16b, dummy |
| start-up PMOS, two rows | MS1a, MS0, MS2, then MS1b, MS1c, MS1d, MD1 |
| start-up NMOS | MS6, MS3, MS4, MS5, MD2, MD3 |
| NMOS cascodes, 8/1 | dummy, M3a, M4a, M12a, M12b, M4b, M3b, dummy |
| Rc and Rn | dummy, Rc1, Rc2, Rc3, Rn1, Rn2, Rn3, dummy (0.35 x 82 um each) |
| K pair, five rows of 8/2 | a 5 x 5 array: dummies all round a 3 x 3 centroid with M1 in the centre and M2a to M2h around it |
| VREF stack | M8 (one 40/2 finger), M13, M18 |
| R | dummy strip, R (0.69 x 25.5 um), dummy strip |
| VREF hold | the 16 x 16 um MIM capacitor |

The start-up and power-down devices are drawn last in the script as their own group, into a 40 um slot kept free under the PMOS rows, so a change there touches only the end of the script. The script stops with an error if the group outgrows its slot (it takes 39.1 um now). The slot sits next to pgate, and Rc and Rn sit between the NMOS cascodes and the K pair, so pgate, ngate, pcasc and ncasc stay short. The start-up chain runs right to left in its first row and left to right in its second, so each node between two chain devices joins neighbouring terminals and su1 meets at the left edge.

## Matching

M1 and the eight M2 units form a 3 x 3 common centroid with M1 in the centre, and a ring of sixteen dummies keeps every active unit's surroundings the same. The PMOS mirror units are placed symmetrically about M15, with M5 and M6 on either side of it, and the cascodes follow the same order in the row below, so each mirror unit has its cascode under it. The NMOS cascodes M3, M4 and M12 are 16 um wide in the schematic and are drawn as two 8 um halves in the order ABCCBA. M8 is one 40 um finger, as in the schematic, and M13 sits beside it (see "VREF low at the fast corner" below for why it is not split into units). R is one 0.69 x 25.5 um segment between two dummy strips, since the behavioural res_xhigh_po body must not get free nodes (see the vdc_core design notes, "High-current state from the behavioural resistor"). Rc and Rn keep the schematic's three 82 um strips each, with a dummy strip at each end.

Every dummy has all its terminals on its own supply (VSS for NMOS and resistors, VDDH for PMOS), so LVS drops it as a shorted device. The extraction keeps the dummies, which carry no current in simulation.

Each device is drawn with the generator's guard ring: a p-tap ring for NMOS and resistors and an n-tap ring inside the n-well for PMOS. Every group is therefore surrounded by taps. The rings of a row are joined by one metal1 bar along their top edge, which runs to the VDDH or VSS spine.

## Wiring

Every device terminal gets a via to metal2 and a straight metal2 stub up into the channel above its row (down for the bottom ends of resistors). The channel has one metal3 track for each net of the row. A net that touches more than one channel has a metal2 spine in the margin on the left of the cell, and its tracks run left to that spine. A net that stays in one channel (n4, n8, sw, su0, su2, su3, inject and the taps of Rc and Rn) keeps a short track between its own stubs. The spines of nets with few channels sit nearest the cell and the ports are outermost. Drain and source stubs are offset away from the gate stub, which keeps metal2 spacing even on the 0.5 um devices of the power-down group. The MIM top plate reaches the VREF track on metal4 and via3, and its bottom plate is reached through the generator's metal4 strip on its right side.

The ports are labelled on metal2 patches at the top ends of their spines, in the subcircuit's order (VDDH, VSS, ENH, ENHB, VREF, IBEA, IBTB). The inner nets are labelled on their spines or tracks as well. The extraction then keeps the names that benches probe, including rc1, rc2, rn1 and rn2, which LVS merges away as series resistor nodes.

## Results

From `signoff run signoff/vdc_core.toml` in `.ci/run` on a clean clone of commit 93b4629 (SIGNOFF PASS), with M13 at 1.15/5.7 um and the repair at the kit card's body coefficient:

| Check | Result |
|---|---|
| DRC | no error in the kit's KLayout deck or in Magic's full rules |
| LVS | 50 devices and 7 ports match |
| Extraction | capacitance only, 817.9 fF of wiring capacitance in all |
| ref_drift_extracted | 123.62, 174.90 and 69.91 ppm/C at tt, slow and fast, each at its corner's supply (extracted), limit 250 |
| ref_drift_supply_ends | 122.32 and 123.97 ppm/C at tt, 174.90 and 177.41 ppm/C at slow, 68.76 and 69.91 ppm/C at fast, at 3.0 and 5.5 V (extracted), limit 250 |
| fault k_unit_source_on_vss | caught by LVS |

The figures of the rest of this section are older. They were taken with M13 at 1.15/5 um and with the repair's former coefficient, which was 1.7 times the kit's (doc/notes/vdc_core.md, "Drift with the kit's res_xhigh_po coefficient"), and were not run again. Then the same bench on the schematic with its wire loads gave 105.65, 123.60 and 148.11 ppm/C against 105.59, 123.12 and 147.99 ppm/C extracted (signoff/vdc.toml's drift bench on netlists stamped from the schematic with its wire loads at commit 9951411, and the extraction of commit 0d11a6e).

The wiring capacitance is larger than the schematic's estimates, mostly because a net that leaves its row runs on a spine and on tracks out to the margin:

| Net | Extracted wiring | Former estimate |
|---|---|---|
| pgate | 83.8 fF | 10 fF |
| ngate | 85.9 fF | 10 fF |
| pcasc | 58.9 fF | 5 fF |
| ncasc | 36.6 fF | 5 fF |
| ksource | 50.0 fF | 5 fF |
| VREF | 139.2 fF | 10 fF |
| n8 | 12.4 fF | 3 fF |
| kick | 26.4 fF | 2 fF |
| su0 | 12.7 fF | none |
| su1 | 5.5 fF | none |
| IBEA | 17.8 fF | 10 fF |
| IBTB | 11.4 fF | 10 fF |

The start-up settling is the figure that feels it. The sense chain runs on a few tens of nA, so a few fF on su0 to su3 and on kick show directly in the time the core takes to wake. A first floorplan with the start-up group at the bottom of the cell and every net on a spine (974 fF of wiring, about 20 fF on each of su0 and su2, commit b17bff2) settled in 27.06 us at tt, 3.0 V and 5 mA. Scaling the extracted wiring by hand showed that the start-up nets and VREF carried most of that, which is why the group moved under the PMOS rows and the one-channel nets lost their spines. The whole-macro benches compare the extracted core of commit 0d11a6e (build/CORNER/vdc_core.sp) with the schematic and its wire loads as of commit 9951411:

| Bench (signoff/vdc.toml) | Extracted core | Schematic core |
|---|---|---|
| drift, tt | 105.59 ppm/C, VREF 2.2305 V at 27 C | 105.65 ppm/C, VREF 2.2304 V |
| startup, tt, longest settling (3.0 V, 5 mA) | 26.15 us | 25.03 us |
| startup, tt, VOUT peak (5.5 V, 0 mA) | 1.7469 V | 1.7468 V |
| startup, tt, lowest final VOUT (3.0 V, 5 mA) | 1.7397 V | 1.7397 V |
| startup, slow, longest settling (3.0 V, 5 mA) | 35.72 us | 33.01 us |
| enable, tt, VREF overshoot at 5.5 V | 0.0004 % | 0.0004 % |
| second_state, slow, VOUT at 3.0 V | 1.7929 V | 1.7936 V |
| load_step, fast, load_apply (VOUT minimum) | 1.6212 V | 1.6209 V |
| line, fast, line_reg | 13.553 mV | 13.518 mV |

The schematic column was run from a scratch copy of signoff/vdc.toml whose core netlists were stamped from the schematic, so both columns use the same benches and divider.

## How the drift row is run on the drawn core

In the configuration of kind analog, $SIGNOFF_NETLIST holds signoff's own extraction of the core only, with res_xhigh_po at its drawn length, which stands for 25 C. The drift bench is therefore called with `--source-temp 25`, and it restamps R from the drawn length at each of its eight temperatures. vdc_refdiv is not drawn, so the bench takes it from its schematic (`--divider ip/vdc_refdiv.sp`), again from drawn lengths, and prints that it did. It refuses a divider file when the cells already hold vdc_refdiv, and fails when neither gives it. In the whole-macro configuration the same bench reads both cells from the per-corner netlists, which `make build` stamps for the corner's temperature from the extraction and the divider's schematic.

## Failures met

### Resistor tops left open

The first LVS run found the three res_xhigh_po strips with their top ends on nets of their own, and ksource unmatched. The vias on those ends had been drawn as 0.26 um squares whose edges were each rounded to the 5 nm grid, and at a centre on a half step that left them 0.255 um tall. Magic then wrote no via1 cut under the square. The script now rounds the centre first and adds the half size, so every via keeps its full size.

### Metal3 too close to the MIM capacitor

DRC failed capm.2b_a in KLayout and capm.11 in Magic: unrelated metal3 must keep 1.34 um from the MIM layer and 1.2 um from its bottom plate. The VREF track sat 1 um above the capacitor, and a metal3 strap ran from the bottom plate down to the VSS track. The capacitor's tracks now keep 2 um from it, and the bottom plate is reached through the generator's metal4 strip and a via3 on the VSS track.

### Probed nets renamed by the extraction

The second_state bench sets initial conditions on rc1, rc2, rn1 and rn2 inside the core. On the first extraction those nets were named after their position (net_4_85_n186_11 and the like), because LVS merges series resistors and they had no schematic name to take, and ngspice stopped on the .ic line. Labelling every inner net on its spine or track fixed it.

### VREF low at the fast corner

The first drawing split M8 (40/2) into five 8/2 units like the K pair, and the extracted VREF came out 1.9 mV low at the fast corner (2.2098 V against 2.2117 V at 27 C), 0.6 mV low at tt and 0.5 mV high at slow. The load_step bench then missed load_apply at fast, 1.6196 V against its 1.62 V limit (the schematic gave 1.6209 V). A schematic with M8 written as five 8/2 devices gave the same 2.2097 V, so the shift comes from the kit's model, whose bins treat an 8 um finger differently from a 40 um one, and not from the wiring. M8 is now one 40 um finger as in the schematic. VREF agrees with the schematic within 0.1 mV at all three corners, and load_apply is 1.6212 V. The NMOS cascodes stay split into 8 um halves. They set only the headroom of M1, M2 and the mirrors, and VREF shows no trace of them.

### Start-up group changed under the layout

While the core was being drawn, the start-up chain gained an enable switch at its top (MS2 moved from the bottom of the chain to VDDH, with the new net sw), the sense net went away, and MS4 became 0.42/10. The start-up rows were redrawn to match, and LVS matched again with the same 50 devices.

### Supply-edge capacitors

The two 30 x 30 um MIM capacitors that held pgate and pcasc to VDDH in one revision sat side by side below the VREF hold, with their top plates reached by metal4 strips from two tracks above and their bottom plates through the generator's metal4 strip on the right side to a VDDH track below. The first drawing asked the generator for 32 x 32 um, which it clamps to 30 um, and placed the strips for that size, so both plates were left open (LVS) and the bottom-plate strips came within 0.4 um of the plate's metal4 (m4.5ab). With both at 30 um the core passed DRC and LVS and grew from 32,927 to 36,238 um2. The capacitors were then taken out of the schematic and the script again (doc/notes/vdc_core.md), and the drawn core is back at 32,927 um2.

## Planted fault

tests/cases/faults/k_unit_source_on_vss.patch straps the source of M2h, the corner unit of the centroid, to the VSS track instead of ksource. This is the kind of slip a one-word change in the row table makes. The [[fault]] entry in signoff/vdc_core.toml redraws the layout with `make -B layout`, and LVS reports the extra NMOS on VSS and the unmatched nets.
