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
     - M13 is sized for equal VREF at -40 C and 125 C with the resistor corners balanced.
     - ``drift`` at every corner (row ``ref_drift``)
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
