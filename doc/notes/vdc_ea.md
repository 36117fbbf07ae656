# vdc_ea and vdc_out design notes

The regulation loop is split over two cells. vdc_ea holds the error amplifier, the PG follower and the overload paths. vdc_out holds the pass device, its sense copy, the trimmed feedback divider with its tap tree, and the switched 1 mA test sink.

## Normal operation

The error amplifier is an NMOS-input folded cascode. Each input device has its own tail (four 0.5 uA units), and a res_high_po resistor between the two sources sets the transconductance near 3 uS almost independently of the bias. VFB goes to one side and VREFD to the other. The output node amp drives a wide PMOS source follower in its own n-well, and the follower drives PG, the gate of the pass device. The Miller capacitor (5.6 pF of MIM) runs from VOUT to amp.

The follower is biased by a floor of 5 uA plus 2 % of the pass current, which vdc_out returns on ISNS from a 1/50 sense copy of the pass device. The floor keeps the follower pole away from the loop at no load, and the sense part keeps it there at 5 mA.

The pass device is 20 x 200/0.5 um. The feedback divider is 72 res_high_po units of about 2.5 kOhm (about 10 uA at 1.8 V). A binary tree of transmission gates picks one of 16 taps (units 53 to 68) as VFB. A 1 pF MIM capacitor from VOUT to VFB lets VFB follow a fast VOUT change at once instead of through the divider and the tap tree. It sits far above the loop's unity-gain frequency and does not move the phase margin.

| Node | tt, 5.0 V, no load | slow, 3.0 V, 5 mA |
|---|---|---|
| VOUT, code 8 | 1.744 V | 1.794 V |
| amp | 3.60 V | 0.59 V |
| PG | 4.33 V | 1.77 V |
| loop unity-gain frequency | 70 kHz | 61 kHz |

## Overload paths

Three paths act only outside a dead zone, so the small-signal loop does not see them.

The overvoltage path compares VFB with VREFD against a dead zone near 5 % and, when it trips, lifts amp and PG and turns on the VOUT shunt. It is unchanged from the first cut.

The undervoltage path is a plain pair with two VFB devices and one reference device on an 8 uA tail. The reference side is compared with a 3.5 uA dead-zone source, so the path trips when VFB falls below the reference by nUT ln(1.56), about 16 mV at 27 C and 21 mV at 125 C. The two VFB devices take their current from VOUT rather than VDDH, so at no load the pass device carries about 5 uA more than the divider's 10 uA (the pair's share of the tail, not measured separately), at no cost in quiescent current. Above the trip the detector current is copied twice:

- onto amp, mirrored by 4 into uv_m and by 8 out of amp, behind the 1 uA drain Xuv_drain. The drain keeps the mirror's idle current (about 40 % of it at 27 C, twice that at 3 sigma) away from amp, where any current is an input offset of the OTA. This copy moves amp, so it carries the lasting part of a load change.
- onto PG, mirrored by 4 into uv_p and by 8 out of PG, behind a drain of only 0.25 uA. It answers about 20 ns sooner and turns the pass device on within tens of ns. Its idle current only trims the follower's bias, which the loop absorbs after the OTA's gain, and it cannot overshoot, because PG returns to the follower once the trip ends.

Two details keep the detector fast enough for a 1 us load edge:

- Xuv_cl takes the dead-zone surplus and holds uv_z a few UT short of the point where Xuv_dio turns on. uv_z then only swings about 0.2 V to trip, instead of about 1 V from VDDH.
- Xuv_drain empties uv_m at once when the trip ends, so the boost leaves no tail of current on amp.

The NMOS side of the OTA reaches amp through a second cascode (Xnc2), whose gate sits three NMOS diodes above ground. It splits the 4 V that amp sits above ground at 5.5 V (see "Offset at 125 C" below). The boost outputs sink straight from amp and PG.

The reference for the OTA and both detectors is refh, VREFD held on the 1 pF filter capacitor behind a switch that is open from EN low until the bias is ready again. The bias-ready hold keeps amp and PG at VDDH, ov_z at VDDH and uv_m and shunt_g at VSS until a copy of the bias has charged bias_ok (a 0.2 pF MIM node), and EN low resets bias_ok. Without it the OTA has no bias early in a supply ramp, amp rides on VOUT through the Miller capacitor, and VOUT follows VDDH up.

### Dead zones against mismatch

Each dead zone is set against its own offset, with sigma(VT) = A_VT / sqrt(WL) and the kit's A_VT of 8.2 mV um (NMOS) and 12 mV um (PMOS) for the g5v0d10v5 devices.

| Dead zone | Nominal | 3 sigma | Devices |
|---|---|---|---|
| overvoltage detector, 4:1 density against equal currents | about 50 mV at 27 C | about 10 mV | Xov_det 8/2, Xov_ref 4 x 8/2, Xov_dz and Xov_bias 4/4 |
| undervoltage pair, 1.56:1 split | about 16 mV at 27 C | about 11 mV | Xuv_fb 2 x 8/2, Xuv_det 8/2, Xuv_dz 28/4 against the 16-unit tail |
| undervoltage mirror, idle uv_pm current against the 1 uA drain | 2.5x at 27 C (uv_m idles at 12 to 15 mV) | about 2x in current (24 mV of VSG) | Xuv_ra 20/1, Xuv_rb 2/2, Xuv_pm 2 x 4/1 |

The last row is the one that had no margin. The clamp sets the VSG of Xuv_pm, so the idle current of the mirror depends on Xuv_ra, Xuv_rb and Xuv_pm, which were 10/0.5, 4/1 and 2/0.5 um (sigma 5.4, 6 and 12 mV) and are now 20/1, 2/2 and 4/1 um. Worse, Xuv_pm is a 0.5 um device with VDDH across it, and DIBL raised its idle current nine times from 3.0 to 5.5 V. At tt without mismatch uv_m already rose from 6 to 57 mV over the sweep, so the drain was 89 % used at 5.5 V. A sample with a few sigma against it turned the boost on as VDDH rose and pulled amp down, and VOUT rose smoothly with VDDH.

## Results

These tables record the revision before the load-step rework and are kept for the history of the cells. The figures of the current cells are in the README's results table. All figures are from the schematic. The rows of the first table come from `signoff sim` of each bench at each corner on the cells of commit edf9e62 with the maximum-selector well in vdc_testmux, which the final mux replaced (the loop does not see the mux while test mode is off). Where a row covers several supplies or loads, the worst is given.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| load_apply (vout_min) | at least 1.62 V | 1.622 V | 1.670 V | 1.631 V |
| load_apply_hot (fast, 3.0 V) | at least 1.62 V | | | 1.627 V |
| load_release (vout_max) | at most 1.98 V | 1.872 V | 1.919 V | 1.926 V |
| startup_peak | at most 1.98 V | 1.743 V | 1.798 V | 1.779 V |
| startup (settle) | at most 50 us | 25.0 us | 33.3 us | 18.7 us |
| startup_final | 1.62 to 1.98 V | 1.740 to 1.743 V | 1.794 to 1.798 V | 1.769 to 1.778 V |
| enable_peak | at most 1.98 V | 1.743 V | 1.798 V | 1.779 V |
| loop_pm | at least 45 deg | 63.7 deg | 68.5 deg | 58.5 deg |
| loop DC gain, no load (printed) | | 77.5 dB | 75.7 dB | 71.3 dB |
| ota_headroom | at least 0.5 V | | 0.592 V | |
| iq | at most 60 uA | 50.5 uA | | |

The `en_fall` rows and the line rows come from the final cells, `signoff sim` of `en_fall` at each corner and the line decks rerun by hand.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| en_fall_vout | at least 1.62 V | 1.610 V (3.0 V) | 1.622 V | 1.643 V |
| en_fall_shunt | at most 10 uA | 1209 uA | 1849 uA | 486 uA |
| en_fall_junction | at most 0.3 V | 0 V (0.77 V reverse) | 0 V (0.70 V reverse) | 0 V (0.74 V reverse) |
| VOUT peak after the pulse (printed) | | 2.006 V | 2.062 V | 1.997 V |
| line_reg | at most 15 mV | 3.16 mV | 3.70 mV | 6.78 mV |
| line_reg_mismatch | at most 15 mV | 4.28 mV (worst of 20) | | |

## Design failures met on the way

### VOUT overshoot on a fast supply ramp

With EN tied to VDDH and a 10 us ramp to 5.5 V, VOUT peaked at 2.24 V at no load. VREF and VREFD were not the cause. In the whole macro VREF peaked at 2.42 V and VREFD never rose above its final 1.45 V, since the 1 pF filter and the megohm divider slow it to a time constant near 2.5 us. VOUT was already at 1.97 V at 6.5 us, while VREF was still at 0.84 V and the bias had not started. The OTA had no bias, so amp rode on VOUT through the Miller capacitor, PG sat one follower VSG above amp, and VOUT followed VDDH about 1.6 V below it. When the bias came up at 6.8 us the overvoltage path pulled VOUT down to 1.05 V, and the loop then followed VREFD up. The bias-ready hold fixes this. The peak is now the regulated value (1.749 V at tt).

### Deep dip when 5 mA is applied in 1 us

The first cut dipped to 1.366 V at tt. From no load to 5 mA the pass device needs about 0.35 V more VSG, and the adaptive follower bias adds about 0.2 V more to the follower's VSG. So amp has to move about 0.55 V against VOUT. The only current that could move it was the OTA tail (2 uA) and the undervoltage path (at most 4 uA) into 22.5 pF, about 0.27 V/us. Until then the Miller capacitor made amp, and so PG, follow VOUT one to one, and VOUT had to fall by most of the gate swing. The load edge also leaves no time to react. In the first 100 ns it draws 25 pC, which is 125 mV on 200 pF. The undervoltage path itself tripped late. Its detector was a flipped voltage follower whose inner node slewed at 0.5 uA, so it answered only 100 ns after VFB had crossed the threshold.

The fix has five parts. The detector is now a plain pair with a clamped output node. The boost current is about 120 uA. The Miller capacitor is 5.6 pF with the degeneration resistor lengthened from 70 to 390 um, so the unity-gain frequency and the phase margin stay where they were. The feedforward capacitor removes the lag of VFB behind VOUT. The follower floor went from 1 to 5 uA, so the follower loses less VSG while it discharges PG. Together they cost 22 uA of quiescent current at tt.

| Step | vout_min | Note |
|---|---|---|
| first cut | 1.366 V at tt | |
| bias-ready hold, eight boost outputs | 1.437 V at tt | |
| FVF detector at a 2:1 ratio | 1.460 V at tt | the detector slews its inner node at 0.5 uA |
| plain pair, 2 uA tail | 1.422 V at tt | uv_z swings 1 V on a fraction of a uA |
| 1 pF from VOUT to PG | 1.426 V at tt | no help, removed |
| Cc 11.25 pF, transconductance halved | 1.442 V at tt | |
| 4 uA tail, short mirror devices | 1.529 V at tt | overshoot to 1.96 V from a tail of current on uv_m |
| uv_m drain | 1.520 V at tt | tail removed |
| four outputs instead of eight | 1.508 V at tt | overshoot 1.85 V |
| uv_z clamp | 1.554 V at tt | a first clamp with equal devices held the boost on at idle through DIBL |
| 8 uA tail, feedforward capacitor | 1.564 V at tt | |
| mirror gain 4 | 1.595 V at tt | |
| Cc 5.6 pF, transconductance quartered | 1.629 V at tt, 1.594 V at fast | |
| 1.25 kOhm divider units | 1.602 V at fast | costs 10 uA, reverted |
| follower floor 3 uA | 1.602 V at fast | |
| shorter Xuv_cl | 1.617 V at fast | |
| six outputs | 1.628 V at fast | |
| without the feedforward capacitor | 1.611 V at fast | overshoot 2.01 V on the same edge, capacitor kept |
| eight outputs, follower floor 5 uA | 1.641 V at fast, 1.652 V at tt | |
| sense ratio 1 % instead of 2 % | +1 mV at fast | overshoot 1.95 V, reverted |
| Cc 4 pF, transconductance 0.7x | 1.632 V at fast | VOUT moved by 15 mV at fast from leakage into amp, reverted |
| half the uv_m drain | 1.652 V at fast | boost partly on at idle at tt, reverted |
| output devices 4/1 um | 1.607 V at fast | for the line change, reverted |
| Xuv_cl 16/8 um | 1.624 V at fast, 1.639 V at tt | final, for the line change |

At fast the dip is the deepest, because the gate swing from no load to 5 mA is 0.43 V at 125 C against 0.35 V at tt.

### Start-up at fast, 5.5 V and 5 mA, ended at 0.66 V

With six boost outputs and a 3 uA follower floor, this start-up run ended with VREFD at -3.7 kV and VREF at 6.45 V. When the hold releases, VFB is far below VREFD and the undervoltage path pulls amp down at its full current, so VOUT rises by about 1 V in 100 ns. In the time step where VOUT rose from 0.28 to 0.44 V, VREF jumped from 2.26 to 5.19 V and VREFD from 0.99 to -20 V, and vdc_refdiv then ran away into the false solution of its res_xhigh_po segments. The same run without the feedforward capacitor, and the final cells, end normally at 1.78 V, and VREF never goes above 2.28 V. We tried a switch on VFB in series with the boost outputs, which kept the boost off early in the ramp. The boost then charged uv_m while it was held off and released it all at once, and the start-up peak at tt rose to 2.05 V (2.38 V in the enable run), so the switch was taken out. The hazard is in the divider and stays there. Any fast edge on VOUT can bring it back with another netlist.

### Line change from the undervoltage clamp

At slow, VOUT at no load rose by 17.7 mV from 3.0 to 5.5 V, against 2.6 mV with the first-cut cells. VFB sat 13.5 mV above VREFD at 5.5 V. The undervoltage path was partly on there (uv_m at 0.63 V), because Xuv_cl was 2 um long and sees VDDH minus about 0.7 V across it, so DIBL let it pull uv_z down as VDDH rose. At a quarter of the first cut's transconductance, the current that then reached amp moved VOUT four times as far as before. Xuv_cl is now 16/8 um, with the same W/L, and the change at slow is 5.2 mV. Longer output devices in the same path (4/1 um) only took it from 17.7 to 15.0 mV and cost 34 mV of dip at fast, so they were not kept. The longer clamp device costs about 17 mV of dip at fast, since uv_z now idles further from the trip.

### Line change at fast

At fast and no load, VOUT rises by 25.5 mV from 3.0 to 5.4 V with the final cells, against 7.0 mV with the first cut. VFB rises 21 mV against VREFD, where the first cut moved 5.8 mV, so nearly all of it is the first cut's own imbalance at amp, now read through a quarter of the transconductance. amp follows VDDH (2.0 V at 3.0 V, 4.5 V at 5.4 V), and the NMOS cascode under it (Xnc_ref, 4/1 um) lets the current change with that swing at 125 C. With Xnc_fb and Xnc_ref at 16/4 um the change fell to 18.5 mV, and every fast row stayed met (load_apply 1.620 V). At tt, however, the time-zero operating point of that netlist settled with VREFD at -2.4 kV (the false solution below), and VOUT sat at VDDH through the start-up, iq and load-step runs, so the change was taken out. About 5 mV more comes from the short undervoltage output devices (DIBL at 4.5 V), and lengthening them lost the dip at fast. Another part comes from the overvoltage output devices, whose gate ov_z sits 44 mV below VDDH at 3.0 V and 71 mV below at 5.4 V. The line row at fast prints 3378 mV because its sweep lands in the false solution below. Even where it does not, we expect it to miss the specification's 15 mV limit, since the no-load change alone is 25.5 mV.

### Line sweep lands in a false operating point

With the final cells, the line bench at tt can report VOUT up to several volts at single supply points. The DC sweep fails to converge from one point to the next at every point, and ngspice falls back to dynamic gmin stepping each time. That is so with the first-cut cells as well (29 of 29 points in a 3.0 to 4.4 V sweep). It stays so with the core and vdc_refdiv replaced by ideal sources, with the controller, the level shifters, the input buffer, the test path and the SRAM load replaced by ideal sources or resistors, with every overload path taken out of vdc_ea, without the tap tree and with ideal resistors for the divider and the degeneration. What is left is the OTA, follower and bias of vdc_ea and the pass device and sense copy of vdc_out, so the element that stops the continuation is in these two cells, and we have not found it yet. At the bad points gmin stepping lands in the false solution of the res_xhigh_po divider described in the vdc_core notes. VREFD is then at -1309 V or +5722 V, VREF is clamped at -0.85 V, and the undervoltage path pulls VOUT to VDDH. Which points land there changes with any change in the netlist. The first-cut cells happened to miss it, and later versions of these cells hit it at 3.6 V, 3.75 V, 4.3 V or 4.95 V, or missed it. An off PMOS whose drain junction bounded VREFD at VDDH plus a diode only moved the false solution into the divider's inner nodes, so it was taken out again. With the first-cut cells, a two-point sweep at fast lands in it at 5.5 V as well (VREFD at 3.7 kV). The row stays missed until vdc_refdiv can no longer hold that solution or the sweep no longer needs gmin stepping.

With vdc_refdiv as two clamped segments (see the core's note) the false solution has no free node left to sit on. `signoff sim signoff/vdc.toml line` then gave 5.603 mV at tt, 4.516 mV at slow and 16.79 mV at fast, from states with VREFD within 1 mV of 0.65 VREF at both ends of the sweep. At fast, VFB rose 14 mV against VREFD from 3.0 to 5.5 V at 1 mA, so that row is missed in its own right, as expected above. Newton iteration still fails between neighbouring points of the sweep.

We then brought back the 16/4 um NMOS cascodes (Xnc_fb and Xnc_ref), whose only fault had been the false divider state at tt. With the clamped divider, `signoff sim` gave a line change of 13.52 mV at fast, 4.83 mV at tt and 4.12 mV at slow, and at tt the start-up peak (1.747 V), enable peak (1.747 V), load dip (1.639 V) and iq (50.6 uA) were unchanged. At fast the phase margin is 59.5 deg, and the load dip is 1.6206 V, which meets the 1.62 V limit by only 0.6 mV. That dip is the thinnest margin of the macro, and the next revision of the undervoltage path should widen it.

### Test sink current at the fast corner

The first sign-off run gave 1.202 mA from the test sink at fast against a 0.85 to 1.15 mA window, with 0.987 mA at slow and 1.076 mA at tt. The sink is VOUT across a res_high_po resistor, whose sheet is low at the fast corner and falls further at 125 C. The spread from slow to fast is 1.22 to 1, well inside the window's 1.35 to 1, so only the centre was off. The resistor went from 29.6 to 32.2 um, and the `function` bench then gave 0.912 mA at slow and 1.121 mA at fast (sign-off run of commit 7ee11d4: 0.912 to 1.119 mA over the corners).

### VOUT while disabled

In the `enable` bench VOUT drifts up to 0.24 V (3.0 V) and 0.44 V (5.5 V) at slow while EN is still low after the supply ramp. PG lags VDDH early in the ramp, so the pass device conducts briefly, and nothing but the feedback divider discharges VOUT afterwards. No row limits it, and the SRAM sees it only as a slow start from a few hundred millivolts.

VOUT is not discharged when EN falls, and we keep it that way on purpose. The pass device turns off and VOUT decays through the feedback divider (about 180 kOhm, a time constant near 36 us on 200 pF at no load) and whatever the SRAM draws. A short EN low pulse therefore leaves the SRAM supplied, which the `en_fall` bench checks (row en_fall_vout), and a disable never dumps the 200 pF of decoupling through a switch at once. An SRAM that must lose its contents on disable needs its own discharge.

### EN falling fired the VOUT shunt

When EN fell, Xoff_ov pulled ov_y to VSS, Xov_ref (its gate still on the reference) dragged ov_x down with it, and Xov_det (its gate still on VFB) pulled ov_z low. That turned on Xov_sh and the shunt. In the `en_fall` bench on commit c370199 at fast and 5.5 V, a 300 ns EN low pulse took VOUT to 0.635 V with a 4.04 mA shunt peak. Xoff_ov is gone. ov_z is now held at VDDH and shunt_g and uv_m at VSS from EN low until bias_ok is back, so the shunt stays off while EN falls and during the pulse (about 30 nA at fast).

Two more faults showed up behind it. The core pulls VREF to 0 V on disable, and the clamp of vdc_refdiv, whose well is on VREF, then drags VREFD down within 50 ns, so the loop restarted on a reference of about 0.5 V and the overvoltage path emptied VOUT. The reference of the OTA and both detectors is now refh, VREFD held on the 1 pF filter behind a switch that opens with bias_ok. And on restart the core's start-up kick floods the detector tails, which tripped the undervoltage boost against the amp hold and pushed VOUT to 2.4 V. The boost is now held by bias_ok as well.

What remained was the restart itself. EN low reset bias_ok, so amp and PG went to VDDH, and after the pulse the loop waited for the core and for bias_ok before amp could come down again. In hand runs of the 300 ns pulse at slow and 3.0 V (doc/notes/en_restart.md) the core took about 6.5 us to restart and VOUT sagged about 40 mV/us on the divider meanwhile. The undervoltage boost then caught it late and overshot, and the overvoltage path fired the shunt. An earlier version of this note gave about 1 us and 50 mV/us, figures that no run supports. The loop now rides through a short EN low pulse on a local bias and parks only after a timer, which doc/notes/en_restart.md describes.

### Offset at 125 C

At fast, 5.5 V and no load, VFB sat 19.7 mV above the reference (op of the `op` deck with inner currents, schematic). The loop bench printed a DC loop gain of only 54.7 dB there, against 77 dB at tt. The cause was impact ionisation in Xnc_ref, which had amp minus about 0.3 V across it (4.2 V): 46 nA of substrate current left amp, and the undervoltage outputs leaked another 14 nA through DIBL. A second NMOS cascode (Xnc2, gate three diodes above ground) now takes part of that voltage. VFB now sits 6.2 mV above the reference, and the DC loop gain at fast and no load is 71.3 dB, or 0.027 % of VOUT. The loop bench prints dc_gain_db and gain_error_pct at every corner and load, and the gain error is below 0.03 % everywhere, far inside 0.5 %, so no row is added for it. Routing the undervoltage outputs through Xnc2 too cost 9 mV of load dip at tt, so they still sink straight from amp.

### Line change over mismatch

In the line run over the 20 fixed mismatch seeds at tt on the cells of commit c370199, two samples moved by 36 and 19 mV from 3.0 to 5.5 V. The undervoltage mirror was the cause (see "Dead zones against mismatch" above). With the 1 um mirror and clamp devices the worst of the 20 samples moves by 4.28 mV (row line_reg_mismatch; samples 1 to 7 from `signoff sim`, 8 to 20 from the same sign-off decks rerun by hand with ngbehavior=hsa, since `signoff sim` runs eight samples at once), and at tt without mismatch uv_m now idles at 12 to 15 mV over the whole sweep.

The longer devices made the boost slower to start. At tt the load dip went from 1.653 V (the same cells with the 0.5 um mirror) to 1.614 V, because the old mirror was already 75 % of the way to tripping at 5.0 V and tripped early for that reason. Narrowing Xuv_rb to 2/2 um moves the idle current of the mirror up to about 40 % of the drain, and a 7/16-tail dead zone in place of a half-tail one trips the pair about 9 mV sooner. Together they give back most of it (1.622 V at tt, 1.631 V at fast).

### Load applied in 1 us

With the 20 ns step of the first benches load_apply read 1.622 V at tt and looked met. With the 2 ns step that the bench now takes it read 1.6044 V at tt, 1.5978 V at fast and 3.0 V, and VOUT overshot to 2.0505 V at fast while the load came on (doc/notes/load_step.md). The 200 pF carries the first 100 ns of the ramp alone, because at no load the pass device idles deep in weak inversion and needs about 0.2 V more VSG before it delivers a milliampere. Until the undervoltage boost trips, PG only follows VOUT through the Miller capacitor and the follower, one to one at best. The boost then trips about 90 ns into the ramp and pulls amp with up to 120 uA, which overdrives the pass device, and the overvoltage path pulls back, in a cycle of about 470 ns.

We tried the changes below with a short deck that starts from the operating point, applies 5 mA over 1 us with a 2 ns step and releases it (cells of commit a39e852 with the change, schematic with the extracted core, in a scratch folder outside the repository). That deck reads the CI bench's figures within 0.5 mV at tt. The column "apply max" is the highest VOUT while the load comes on and is held.

| Change | tt min | tt apply max | fast, 3.0 V, min | Kept |
|---|---|---|---|---|
| none (commit a39e852) | 1.6040 V | 1.9819 V | 1.5978 V | |
| common-gate NMOS from PG to VOUT, gate held on a replica, 1 uA idle | 1.6072 V | 1.9657 V | | no, see below |
| the same at 4 uA idle | 1.6258 V | 1.8190 V | 1.6043 V | no, see below |
| part of Cc moved to the PMOS cascode source (1.6, 2.8 and 4 pF of 5.6 pF) | 1.6086 to 1.1370 V | 1.99 to 2.62 V | | no |
| 1.6 to 3 pF from VOUT into the NMOS cascode source | 1.5576 to 1.6066 V | 1.97 to 2.06 V | | no |
| 1 uA common-gate path and four boost outputs instead of eight | 1.6040 V | 1.8384 V | 1.5914 V | |
| and four more outputs on PG | 1.6215 V | 1.7432 V | 1.6098 V | |
| and half the uv_m drain | 1.6315 V | 1.7443 V | 1.6266 V | no, mismatch |
| and 0.5 to 2 pF from VOUT to uv_z | 1.6144 to 1.6050 V | 1.7432 V | 1.6096 to 1.5958 V | no |
| half drain, and the detector pair's VFB side on VOUT | 1.6380 V | 1.7445 V | 1.6392 V | |
| the same without the common-gate path | 1.6323 V | 1.7538 V | 1.6358 V | |
| and the dead-zone source 25/4 instead of 28/4 | 1.6506 V | 1.7691 V | 1.6633 V | no, mismatch |
| and Xuv_cl 16/4 instead of 16/8 | 1.6533 V | 1.7459 V | 1.6563 V | no, line change |
| outputs on amp and PG, pair on VOUT, full drain, no common-gate path | 1.6210 V | 1.7499 V | 1.6178 V | |
| and a PG copy with its own mirror and no drain | 1.6458 V | 1.7432 V | 1.6493 V | no, see below |
| and a PG copy with a 0.25 uA drain | 1.6498 V | 1.7432 V | 1.6450 V | no, see below |
| the same with a 0.5 uA drain, on the restart cells | 1.6373 V | 1.7432 V | 1.6350 V | yes, final |
| and six outputs on amp | 1.6373 V | 1.7643 V | 1.6346 V | no |
| and a 10 uA detector tail | 1.6373 V | 1.7467 V | 1.6335 V | no |

Moving half of the boost onto PG removed the overshoot. PG is held by the follower, so a current pulled from it turns the pass device on at once and leaves no lasting charge behind, while the half on amp carries the lasting part of the change. Taking the detector pair's current from VOUT raised the pass device's idle current by about 5 uA and gained 6 to 13 mV. The PG copy needs no drain of its own as far as accuracy goes, but without one its idle current at ss, 5.5 V and -40 C took the follower's bias from 6.0 to 1.6 uA, and with eight outputs it cut the follower off and the loop lost PG. A 0.25 uA drain kept the follower at 5.9 uA in an operating point there, but after a start-up at ss and 5.5 V the PG copy took the whole follower bias before the amp side tripped. VOUT then sat 20 mV low, at the dead zone, while the OTA alone walked amp down from VDDH, still unsettled 120 us after the ramp began. With a 0.5 uA drain the PG copy can sink at most about 4 uA before the amp side trips, against the follower's 6 uA at ss, and the same start-up settles at 1.798 V in 35.6 us. The last rows of the table were run on the cells with the restart holds of doc/notes/en_restart.md.

The common-gate fast path is the textbook answer for this edge, a device whose source is VOUT and whose gate is held on a capacitor, so that its current grows exponentially as VOUT falls. Its idle current flows into VOUT, which takes it from the pass device, and its replica did not hold that current: at ss, 5.5 V and -40 C the version sized for 1 uA at tt drew 2.2 uA and the one sized for 2 uA drew 4.4 uA of the follower's 6 uA, because the replica runs at a drain voltage of about 0.9 V and the device at 2.8 V. At 4 uA and the fast corner it pushed more current into VOUT than the divider draws, and the loop lost regulation (VOUT 1.869 V with the pass device off). Halving the uv_m drain moved the mirror's idle current to 80 % of the drain, so a 3-sigma sample would idle with the boost on, which the notes below already found once. A smaller dead zone or a shorter clamp failed in the same way or on the line change.

With the final cells, the CI run of commit d7837e1 reads 1.6378 V while the load comes on, 1.7431 V at most while it is held and 1.8759 V after the release at tt, 1.6858 V at slow, 1.6573 V at fast and 1.6349 V at fast and 3.0 V (2 ns step, schematic with the extracted core). The README's results table has every row.

### Supply ripple passed through at 5 mA

Above the loop's crossing (60 to 100 kHz) the Miller capacitor ties amp, and so PG, to VOUT, while the pass device holds PG to VDDH through its gate capacitance. Between those two the inner loop settles where the pass device's VSG does not move, so VOUT follows VDDH one to one from a few hundred kHz up to the inner loop's crossing near gm of the pass device over 200 pF. At 5 mA a small lag of PG behind VDDH (1.3 degrees at 1 MHz at slow) lifts that to 1.02 times, +0.2 dB, from 300 kHz to 10 MHz. At no load the output pole falls below 1 MHz and VOUT stays below VDDH's ripple at every frequency. Without the follower's adaptive bias the peak was +2.8 dB, because the sense copy's current follows VDDH and raises the follower's VSG with it.

We tried four cheap changes, each in the short AC deck of the psrr bench (1 kHz to 10 MHz, highest VOUT/VDDH at slow and 5 mA, scratch runs on the cells of the load-step table's final row, schematic with the extracted core). Against +0.22 dB with no change:

| Change | slow, 5 mA | tt, 5 mA |
|---|---|---|
| 1 to 11 pF from VDDH to amp | +0.18 to +0.21 dB | +0.16 dB at 2 pF |
| 2 and 10 pF from VDDH to PG | +0.22 and +0.31 dB | +0.16 and +0.31 dB |
| sense current into the follower bias 1.5 and 2 times | +0.20 and +0.19 dB | +0.16 and +0.15 dB |
| 2 to 10 pF on the follower bias gate (follow_p) | +0.19 to +0.14 dB | +0.15 to +0.10 dB |
| 0.8 to 1.6 pF from VOUT into the NMOS cascode sources | +0.17 to +0.24 dB | +0.13 to +0.29 dB |
| Cc 7.8 pF instead of 5.6 pF | +0.15 dB | |

None reaches 0 dB, and the 11 pF on amp cost 30 mV of load dip at tt. A cure needs a gate drive whose pull-up is referred to VDDH at these frequencies without a Miller path back to VOUT, which is a change of the loop's structure, so psrr_peak stays listed with its figure.

### Operating point at slow, 3.0 V and 5 mA

An op of the `op` bench at slow printed the margins of the devices that this revision changed. The NMOS cascode under amp (Xnc_ref) has 0.43 V across it against 0.05 V of saturation voltage, the mirror device below it 0.16 V against 0.08 V, and the folded-cascode current source Xtop_ref0 0.165 V against 0.100 V. The follower carries 128 uA (5 uA floor and 2 % of 5 mA). The hold devices, the undervoltage outputs and the overvoltage outputs are off, each below 2 fA. amp sits at 0.592 V, which is the ota_headroom row.
