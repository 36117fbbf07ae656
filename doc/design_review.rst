Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked only
from the requirements and the plan, by reading and hand calculation. A second reading of the
plan found six more cases. Each finding below has a failing case, its severity, the fix and the
bench or row that now covers it. Rows named here are in ``signoff/vdc.toml`` or in the locked
limits it includes. A case whose bench misses today is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Start-up at the slow corner, 3.0 V. I_ref is 0.39x of typical, so an OTA tail near 1 uA
       slews the Miller capacitor too slowly and VOUT needs 60 to 80 us.
     - serious
     - The OTA's transconductance is set by source degeneration and its tail is sized for slew
       at the slow corner.
     - ``startup`` at every corner, 3.0 and 5.5 V, 0 and 5 mA (row ``startup``)
   * - 2
     - No load at the fast corner. I_ref is 3.1x of typical while the output pole falls, so
       the phase margin drops to 25 to 40 degrees.
     - serious
     - The Miller capacitor is chosen at the fast corner with no load, for a unity-gain
       frequency at most 0.4 of the output pole.
     - ``loop`` at fast, 0 mA (row ``loop_pm``)
   * - 3
     - 5 mA with the probe at PG. The Miller loop encloses the follower, whose pole sits too
       low with a fixed bias, and a probe at VFB alone hides it.
     - serious
     - The follower takes about 2 % of the pass current from a sense copy. Tian's probe is
       placed at VFB and at PG and the lower margin is reported.
     - ``loop`` with both probes (row ``loop_pm``)
   * - 4
     - Load released from 5 mA. The follower lifts PG at its bias current only, so VOUT runs
       to 2.3 to 3 V.
     - serious
     - Adaptive follower bias and a boost current into the OTA output (see case 3 of the
       second review).
     - ``load_step`` (rows ``load_release`` and ``load_apply``)
   * - 5
     - Slow corner, 3.0 V, 5 mA. A follower in the VDDH well sees 1.3 V of body bias and the
       pass device drops out.
     - serious
     - The follower has its own n-well tied to PG, and the pass device is sized so that the OTA
       output stays at 0.5 V or more.
     - ``op`` at slow (row ``ota_headroom``) and ``vout_trim`` (row ``vout_window``)
   * - 6
     - Reference sized for zero slope at 27 C gives 200 ppm/C at typical and 300 to 355 ppm/C
       at the fast corner.
     - serious
     - M13 is sized against the kit's res_xhigh_po slope, with the drift of the slow corner, the
       worst, inside the limit at both ends of the supply.
     - ``drift`` at every corner (rows ``ref_drift`` and ``ref_drift_supply_ends``)
   * - 7
     - ngspice drops the temperature coefficient of res_xhigh_po, which flatters start-up at
       slow and phase margin at fast.
     - serious
     - ``scripts/xhigh_repair.py`` restamps each res_xhigh_po length for the corner's
       temperature, and the temperature sweeps restamp at each point.
     - ``sheet`` (rows ``sheet_tt``, ``sheet_slow``, ``sheet_fast``) and the script's tests
   * - 8
     - EN cycled while TEST_EN is high lets the sink or buffer come on during the next start-up.
     - minor
     - The controller is cleared while EN is low, the level shifters default low and are gated
       by EN, and the port rule in the README requires TEST_EN low during power-up and EN cycles.
     - ``modes`` (rows ``modes_no_enable`` and ``modes_word_taken``)
   * - 9
     - A test sink mirrored from I_ref would draw 0.39 to 3.1 mA over the corners.
     - minor
     - The sink is a res_high_po resistor switched by an NMOS.
     - ``function`` (row ``function_sink``)
   * - 10
     - CI time is underestimated.
     - minor
     - One run of each bench was timed and the planted faults aim at short benches.
     - The timed CI run in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - EN raised with VDDH up. The OTA output sits near 0 V, the follower pulls PG down and VOUT
       runs toward 3.5 V.
     - serious
     - The OTA output is held at VDDH, like PG, while the converter is disabled.
     - ``enable`` at 3.0 and 5.5 V (row ``enable_peak``)
   * - 2
     - The 10 us ramp to 5.5 V drags VOUT toward 3 V, because the OTA cannot charge the Miller
       capacitor at the ramp's rate, and no row judges the overshoot.
     - serious
     - Simulation showed a different cause. Early in the ramp the OTA has no bias, so its
       output rides on VOUT through the Miller capacitor and VOUT climbs about 1.6 V below
       VDDH. The OTA output and PG are now held at VDDH until a copy of the bias has charged
       a small capacitor, and an overvoltage path lifts both when VFB runs 5 % high.
     - ``startup`` at every corner, 3.0 and 5.5 V, 0 and 5 mA (row ``startup_peak``)
   * - 3
     - The Miller capacitor holds the OTA output during a load step, so the release overshoot
       cannot be held under 1.98 V by the follower alone.
     - serious
     - Boost currents into the OTA output act when VFB leaves VREFD, the overvoltage one near
       5 % and the undervoltage one (about 120 uA) near 25 mV. A 1 pF capacitor from VOUT to
       VFB removes the divider's lag, and the Miller capacitor is 5.6 pF with the OTA's
       transconductance lowered to match.
     - ``load_step`` (rows ``load_release`` and ``load_apply``)
   * - 4
     - TEST_EN raised just after EN, while VOUT still rises, leaves the controller's flops in
       any state with no clear.
     - minor
     - TEST_EN must stay low until 50 us after both VDDH and EN are up. The README's port rule
       says so, and the datasheet's tester procedure will repeat it.
     - The port rule in the README. The ``modes`` bench raises TEST_EN 60 us after power-up.
   * - 5
     - The ATEST accuracy is judged without mismatch, which dominates a buffer's error.
     - serious
     - The buffer's input pair and mirror load are sized for a small offset, and the ``atest``
       bench runs over the 20 fixed mismatch seeds.
     - ``atest`` (row ``atest_vref_mismatch``)
   * - 6
     - The serial bit order is not defined, and the two usual orders give different commands.
     - minor
     - Bit 3 (the key) is shifted in first and bit 0 last. To read VFB the tester sends 1, 0,
       1, 1.
     - ``function`` (row ``function_test_mode``) and the controller's RTL

Review of the first circuit
---------------------------

The first circuit met every transistor row on the schematic. Its review reran the sign-off
benches at five crossings of the ranges and over a second mismatch draw, and hunted faults at
limits and mode changes with short runs. Cases 1 to 10 came from that review and cases 11 to
14 from the crossing runs. Cases 15 to 18 were met while the core was drawn, and case 20 while the datasheet's sweeps were run. Where a fix is
only partial, the remaining figure is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Line regulation over the 20-seed draw at tt and 1 mA reads 36 and 19 mV in two samples.
     - serious
     - The undervoltage mirror's 0.5 um devices carried VDDH, and their idle current rose nine
       times from 3.0 to 5.5 V, so samples a few sigma off tripped the boost as VDDH rose. The
       mirror and clamp devices are now 1 um long, and each dead zone's comment gives its
       3-sigma offset. The worst sample reads 4.28 mV.
     - ``line`` over 20 seeds (row ``line_reg_mismatch``)
   * - 2
     - load_apply is met by 0.6 mV at fast, and misses at 3.0 V and 125 C.
     - serious
     - Partly fixed by a 7/16-tail undervoltage dead zone. In the CI run of commit adf270f the
       dip is 1.6304 V at tt (the worst corner) and 1.6291 V at fast and 3.0 V, short of the
       1.64 V aim, and 1.519 V at the crossing of ff with high passives.
     - ``load_step`` (rows ``load_apply`` and ``load_apply_hot``); ``load_apply_margin`` in
       ``signoff/pending``
   * - 3
     - VREF overshoots to 3.30 V when EN rises with VDDH steady at 5.5 V.
     - serious
     - While EN was low, the start-up sense chain charged the node above its enable switch to
       4.6 V, and that charge went into the kick when EN rose. The switch now sits at the top of
       the chain and the injector is 0.42/10. The peak is at most 0.003 % above final.
     - ``enable`` at 3.0 and 5.5 V (row ``enable_vref_peak``, at most 5 %)
   * - 4
     - Every DC sweep needs gmin stepping between points, and one sweep point at ss with low
       passives lands on a state with VREF 0.64 V and VOUT 0.70 V.
     - serious
     - That state holds the top of R at 339 V, past the zero of the res_xhigh_po body's voltage
       coefficient, so it is a false solution of the model. A transient from it stays there, and
       from the same state with R's top anywhere below 200 V the start-up recovers. Newton's
       failure between sweep points appears in the HSPICE-compatible mode with a four-transistor
       cascode branch and has no single element at fault, so it stays listed.
     - ``second_state`` (row ``second_state_exit``) and ``op_vs_tran`` (row ``op_vs_tran``, at
       most 2 mV at every corner); ``dc_convergence`` in ``signoff/pending``
   * - 5
     - vdc_testbuf sits inside the top cell's file, and the divider and tap tree of vdc_out were
       typed by a script that was not committed.
     - minor
     - vdc_testbuf has its own file and library entry. ``scripts/divider_taps.py`` writes the
       divider and tap tree, and the file's first line says so.
     - ``atest``; ``tests/test_divider_taps.py``
   * - 6
     - CI stops when a tool is missing instead of installing it.
     - minor
     - ``.ci/run`` installs missing tools from Debian's packages and names what only the
       machine image provides (signoff, Magic, the PDK, OpenROAD-flow-scripts).
     - every CI run
   * - 7
     - EN falling fires the overvoltage shunt, and a 300 ns EN low pulse takes VOUT to 0.65 V.
     - serious
     - The overload paths (ov_z, shunt_g, uv_m) and the amplifier's reference are held from EN low
       until the bias is ready again, so the shunt stays off while EN falls and during the pulse.
       The restart after the pulse still sags VOUT (1.463 V at slow and 3.0 V), peaks at up to
       2.024 V and fires the shunt (CI run of commit adf270f). VOUT is not discharged while
       disabled, on purpose.
     - ``en_fall`` at 3.0 and 5.5 V (rows ``en_fall_vout``, ``en_fall_shunt``,
       ``en_fall_peak``); the restart is listed in ``signoff/pending``
   * - 8
     - At disable, the p+ to n-well junction of the VFB mux PMOS is forward-biased by 0.91 V.
     - minor
     - The switch's well is on MUXO only while VFB is selected and on VDDH otherwise, so every
       p+ stays at least 0.70 V reverse-biased. The VFB selection now settles in 7 to 15 us,
       which is listed.
     - ``en_fall`` (row ``en_fall_junction``); ``testmux_settle`` in ``signoff/pending``
   * - 9
     - EN and TRIM have no pull-down, and a floating EN draws up to 0.96 mA at 5.5 V.
     - minor
     - EN has a pull-down of six 0.42/20 NMOS in series (0.4 to 4.1 uA when driven high). VIL and
       VIH are 0.3 and 0.7 VDDH. TRIM pins are tied on the chip and get none.
     - ``benches/block/inbuf_trip.sp`` at five corner settings; ``iq``
   * - 10
     - At fast, 125 C and no load, VFB sits 20 mV above VREFD.
     - minor
     - Impact ionisation in the NMOS cascode under the amplifier output drew 46 nA. A second
       cascode shares its voltage. The DC loop gain rose from 54.7 to 71.3 dB and the static
       error is at most 0.03 % of VOUT.
     - ``loop`` prints ``dc_gain_db`` and ``gain_error_pct`` at every corner and load
   * - 11
     - A line sweep at ss with low passives lands at 4.1 V on a state with VREF 0.64 V and VOUT
       0.70 V.
     - serious
     - See case 4. The state is a false solution of the resistor model, and the start-up leaves
       every physical version of it.
     - ``second_state`` at every corner, 3.0, 4.1 and 5.5 V (row ``second_state_exit``)
   * - 12
     - load_apply misses at 3.0 V and 125 C (1.576 V at ff, 1.584 V at ss).
     - serious
     - As case 2. Both crossings now read 1.629 and 1.628 V.
     - row ``load_apply_hot`` (fast corner, 3.0 V)
   * - 13
     - Line reads 16.1 mV at ff with high passives.
     - minor
     - The undervoltage mirror of case 1 and the second cascode of case 10. The crossing now
       reads 8.16 mV.
     - crossing record in ``doc/notes/crossings.md``
   * - 14
     - The test sink reads 0.820 to 1.198 mA at the crossings against 0.85 to 1.15 mA.
     - minor
     - None with the kit's resistors. The res_high_po sheet and its temperature coefficient
       spread 1.45 times, against the window's 1.35, and every on-chip alternative spreads at
       least as much. The sink is centred (0.996 mA at tt), and the tester measures it as the
       VDDH current with the sink on minus off.
     - ``function`` (row ``function_sink``); ``sink_crossings`` in ``signoff/pending``
   * - 15
     - M8 drawn as five 8/2 units falls in another model bin than one 40 um finger, lowering
       VREF by 1.9 mV at fast and load_apply to 1.6196 V.
     - serious
     - M8 is one 40 um finger, and VREF matches the schematic within 0.1 mV at every corner.
     - ``load_step`` at fast on the extracted core
   * - 16
     - The drawn wiring slows start-up, 27.06 us against 25.03 us at tt.
     - minor
     - The start-up group sits under the PMOS rows and nets that stay in one channel have short
       tracks (26.15 us).
     - ``startup`` on the extracted core
   * - 17
     - The extraction renames inner nets that the low-state start sets with .ic.
     - minor
     - Inner nets are labelled in the layout.
     - ``second_state`` on the extracted core
   * - 18
     - Metal3 runs within 1.34 um of the MIM capacitor (capm.2b_a, capm.11).
     - minor
     - Tracks keep 2 um away and the bottom plate is reached through metal4.
     - DRC of ``signoff/vdc_core.toml``
   * - 19
     - At ss with low passives, 125 C and 5.5 V, the transient from rest of ``op_vs_tran`` (100 ns
       step) lands on a false state of the resistor model, VOUT 0.973 V against 1.8631 V by op.
     - minor
     - The bench uses the start-up bench's step (at most 50 ns), which starts normally there.
     - ``op_vs_tran`` at that crossing, 0.0008 mV
   * - 20
     - The load-step bench's 20 ns step hid part of the dip and a cycle of the two boosts while
       5 mA comes on over 1 us. With a 2 ns step (0.5 ns agrees within 1 mV) VOUT dips to 1.6044 V
       at tt and overshoots to 2.0505 V at fast.
     - serious
     - The bench runs at 2 ns and prints the highest VOUT while the load is held (row
       ``load_apply_peak``). The boost is not reworked yet, and the three rows are listed in
       ``signoff/pending``.
     - ``load_step`` at every corner; ``make sweeps`` (edges and decoupling)

Review of the loop under moving load, supply and EN
---------------------------------------------------

The macro met its rows on steady conditions, and this review drove it with load steps, supply
steps, supply ripple and EN pulses. Cases 1 to 6 concern the loop, cases 7 to 10 the restart after
EN falls, and cases 11 to 14 findings in other parts. The figures are from ``signoff sim`` of the
named benches on the final cells (schematic with the extracted core) unless the row says
otherwise, and the README's results table gives the figures of the final CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - 5 mA applied over 1 us: VOUT dips to 1.6044 V at tt and 1.5978 V at fast and 3.0 V, and
       overshoots to 2.0505 V at fast, because the undervoltage boost trips late and overdrives
       amp, and the two boosts then alternate.
     - serious
     - Half of the boost now pulls PG directly, behind a smaller drain, and the other half moves
       amp. The detector pair's VFB side draws its current from VOUT, which raises the pass
       device's idle current. load_apply reads 1.6378 V at tt, 1.6349 V at fast and 3.0 V, and the
       highest VOUT while the load is held is the regulated value. The dip is short of the 20 mV
       margin at tt and at fast and 3.0 V.
     - ``load_step`` (rows ``load_apply``, ``load_apply_hot``, ``load_apply_peak``,
       ``load_release`` and the three margin rows); ``load_apply_margin`` in ``signoff/pending``
   * - 2
     - 1 mA applied over 1 us overshoots to 1.9869 V at fast.
     - moderate
     - As case 1 (1.9169 V at fast).
     - ``load_small`` (rows ``load_small_min``, ``load_small_max``)
   * - 3
     - VDDH steps of 0.5 V in 1 us at 3.0 and 5.5 V, with and without load.
     - moderate
     - None needed on the final cells. The boosts catch the pass device's VSG change within the
       window.
     - ``line_step`` (rows ``line_step_min``, ``line_step_max``)
   * - 4
     - VDDH falling 2.5 V in 1 us at slow takes VREF from 2.30 to 1.29 V, and VOUT stays below the
       window for 16 to 21 us.
     - moderate
     - Not fixed. Two MIM capacitors from VDDH to the core's mirror and cascode gates kept VOUT
       above 1.636 V through the fall, but VREF then overshot by up to 61 % when EN rose at 5.5 V
       and start-up at slow took 46.3 us, so they were taken out (doc/notes/vdc_core.md).
     - ``make sweeps`` (``line_full``), recorded in ``doc/sweeps.md``
   * - 5
     - VDDH ripple reaches VOUT amplified, by 0.4 dB near 100 kHz at no load and 0.2 dB above
       300 kHz at 5 mA.
     - minor
     - The no-load peak is gone with case 1's changes. The 5 mA peak comes from the inner loop
       that the Miller capacitor closes, and six changes tried left it at +0.10 dB or more (tt, 5 mA).
     - ``psrr`` (row ``psrr_peak``), listed in ``signoff/pending``
   * - 6
     - A bias that follows the load moves the poles, and the margin was read only at 0 and 5 mA.
     - minor
     - Phase margin is read at 50 uA and 500 uA as well (83.6 degrees at worst in the CI run of
       commit d7837e1).
     - ``loop`` (row ``loop_pm_mid``)
   * - 7
     - The holds released at two thresholds of bias_ok, so uv_m charged against the amp hold and
       a 300 ns EN low pulse took VOUT to 2.024 V with 1413 uA in the shunt.
     - serious
     - One inverter pair makes ok and ok_b, and every hold releases on ok.
     - ``en_fall`` (rows ``en_fall_vout``, ``en_fall_peak``, ``en_fall_shunt``)
   * - 8
     - VOUT sags while the core wakes after a short EN low pulse (1.463 V at slow, 3.0 V), and
       after a 30 us pulse the restart fires the shunt.
     - serious
     - The loop rides through a short EN low pulse on a local bias from VOUT and parks the pass
       drive only after a timer. While parked, refh follows VFB, so a restart ramps up from the
       decayed VOUT.
     - ``en_fall``; ``en_restart`` with 3 us and 30 us pulses
   * - 9
     - amp pulled to VDDH at the EN edge lifts VOUT by 53 mV through the Miller capacitor.
     - minor
     - Nothing moves at the EN edge, and at park amp follows PG about 1 us later, once the pass
       device is off.
     - ``en_fall`` (row ``en_fall_lift``)
   * - 10
     - The divider's upper clamp is a p+ at VREFD in a well on VREF, forward-biased by 1.07 V for
       about 150 ns when the core pulls VREF to 0 V.
     - moderate
     - Not fixed. en_fall_junction now covers every p+ in a well tied to a signal, this clamp
       included. An NMOS diode in its place removed the junction, but the DC sweeps then landed
       on false divider states (46 mV of line change at fast), so the p+ clamp stays and the row
       is listed.
     - ``en_fall`` (row ``en_fall_junction``), listed in ``signoff/pending``
   * - 11
     - The test sink row reads the VDDH current with the sink on minus off, 1.07 times the sink,
       so at slow the switch carries 0.85 mA while the row read 0.91 mA.
     - moderate
     - The row reads the switch's own current, the resistor is 30.3 um, and the tester's procedure
       divides its reading by 1.07.
     - ``function`` (row ``function_sink``); ``sink_crossings`` in ``signoff/pending``
   * - 12
     - Open TRIM pins float, draw up to 729 uA at mid-rail and short adjacent taps.
     - moderate
     - TRIM0 to TRIM2 have weak pull-downs and TRIM3 a weak pull-up, each with a keeper, so open
       pins read code 8 at under 0.3 uA tied either way.
     - ``trim_open`` (rows ``trim_open_bits``, ``trim_open_current``, ``trim_open_vout``,
       ``trim_low_pins``, ``trim_high_pins``); ``benches/block/inbuf_trip.sp``
   * - 13
     - Figures in the README's EN paragraph and in the loop and model notes that no run supports.
     - minor
     - Each was rewritten from its run or corrected to what the code does.
     - README, ``doc/notes/vdc_ea.md``, ``doc/notes/vdc_model.md``
   * - 14
     - The res_xhigh_po repair used 1.7 times the card's body tc1, so the drift figures were false.
     - moderate
     - The card's body coefficient; M13 lengthened to 1.15/5.7 um.
     - ``drift`` (rows ``ref_drift``, ``ref_drift_supply_ends``), ``sheet``
   * - 15
     - The datasheet allowed over 200 pF, promised supply steps at any trim code and a floor
       through a 30 us EN pulse.
     - minor
     - Words only: 200 pF as compensated, steps at code 8, long pulses as restarts.
     - datasheet, README
   * - 16
     - The datasheet promised load steps at any trim code; at fast with code 10 a 5 mA release
       overshoots 1.98 V.
     - minor
     - Words only: load and supply steps promised at code 8, failing codes named.
     - datasheet, ``signoff/vdc.toml`` about texts
