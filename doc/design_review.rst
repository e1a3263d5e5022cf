Design review
=============

The plan of distia was reviewed before any circuit was drawn, and a second
review of the plan added two cases. Each finding below is kept with its
failing case, its severity, the fix that was made and the bench or run that
covers it. The "Status" column says whether that run exists now or comes with
later work. Row and bench names are those of ``signoff/distia.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Rd with 0.4 V across it sits 0.15 V from saturation at ss, 0 °C and
       1.08 V, so its second harmonic alone exceeds the THD row.
     - serious
     - Rd's drop is held near 0.2 V by a linearity budget, and a servo ties
       its DC resistance to rppd. The capacitor ratio gives the rest of the
       gain.
     - rows ``swing``, ``thd`` and ``thd_mismatch`` at 1.08 V, row
       ``rd_ratio`` from the ``rd`` bench
     - built
   * - 2
     - DC light inside the port range pushes Rd into saturation, and D
       collapses.
     - serious
     - Pinch-off margin above 30 % of I_B.
     - rows ``zt_5k_light`` and ``bandwidth_light`` (ac bench with 10 nA of
       DC light)
     - built
   * - 3
     - A 4 nA light pulse clips OUT, so the function row reads the buffer's
       floor.
     - serious
     - Steps of 0.5 nA and 1 nA over 10 nA of DC light, Zt from their
       difference.
     - ``pulse`` bench, rows ``function_tt`` and ``function``. Against the
       ``ac`` bench's Zt with 10 nA of light, the pulse figure is 3 % low at
       tt and 0.6 % high at ss_cold, but 70 % low at ff_hot, where the
       pseudo-resistor's high-pass pole decays the steps. No row compares the
       two yet.
     - built, ff_hot pending
   * - 4
     - The front end inverts, so a signed Zt is negative and the raw phase
       wraps near 180°.
     - serious
     - Zt is −ΔV(OUT)/ΔI_ph and the phase comes from −V(OUT)/I_ph, unwrapped,
       relative to 1 kHz.
     - ``tests/test_measure.py`` (a synthetic inverting response across
       ±180°), ``ac`` bench at ff_hot. The ff_hot phase reads 44°, which
       comes from the high-pass pole and not from a wrap.
     - built
   * - 5
     - A start-up figure taken against the last sample reads a dead core as
       started.
     - serious
     - The end value is judged against the operating point and a floor, and a
       dead core reads the run's length.
     - ``startup`` bench, planted fault ``startup_disconnected``
     - built
   * - 6
     - The OTA's input capacitance on D drops the drain pole and the
       bandwidth at ss_cold.
     - serious
     - The LS follower between D and the OTA, and at most 0.1 pF on D.
     - row ``bandwidth`` at ss_cold. Printing D's capacitance from .op needs
       device probes and is not built yet.
     - partly built
   * - 7
     - AO's DC level follows D and would rail.
     - serious
     - The LS follower shifts the OTA's + input down by about 0.25 V.
     - ``rd`` bench prints DL, ``benches/blocks/distia_op.sp`` prints DL, FB
       and AO at any corner, swing rows at 1.08 V
     - built
   * - 8
     - The pseudo-resistor's loop recovers slowly after power-up and after a
       light step, and FB leaks.
     - serious
     - Pseudo-resistor with steep large-signal conduction, FB leakage
       budgeted at 0.1 pA.
     - row ``fb_leakage`` (loop bench at ff_hot), missed at 1.13 pA, and
       ``benches/blocks/capfb_stage.sp`` for the pseudo-resistor's value at
       the operating point. The recovery make target is not built yet.
     - partly built
   * - 9
     - At ff, 70 °C and 1.08 V the input stack is tightest.
     - minor
     - An operating-point check at that crossing.
     - rows ``m1_headroom`` and ``vrd_headroom`` at 1.08 V, and the
       crossings run
     - built, crossings pending
   * - 10
     - With Rd's servo referred to VSS, VDD ripple reaches AO amplified 50 to
       130 times.
     - minor
     - VRD's replica and filter are referred to VDD.
     - row ``supply_rejection`` (gain from VDD to OUT at 1 kHz, at most 2)
     - built
   * - 11
     - The noise budget understated three terms.
     - minor
     - The revised budget in the budget document.
     - ``noise`` bench at 5 kHz and 10 Hz. Each device's contribution is
       listed from the block benches.
     - built
   * - 12
     - The crossings of the ranges had no step in the plan.
     - minor
     - Each block's shortest bench at the listed crossings, outside CI.
     - ``doc/crossings.rst``
     - pending
   * - R2.1
     - An asymmetric pseudo-resistor moves AO's mean under a sustained
       0.2 V sine, which a 5 ms run from .op cannot show.
     - serious
     - The pseudo-resistor is a symmetric back-to-back pair, whose
       asymmetry at ±0.2 V is below 1e-4 at all three corners
       (``benches/blocks/pseudores_iv.sp``). The FB gate current still biases
       it off its symmetric point, by 0.15 V at ss_cold, and there the mean
       current under a 0.18 V sine would move AO down by about 80 mV
       (``benches/blocks/pseudores_sine.sp``). At tt and ff_hot the move is
       below 1 mV.
     - Starting the swing run from the settled AO level is not built yet, and
       is listed as pending.
     - still open
   * - R2.2
     - The servo that sets VRD has no stability check, and its ringing would
       be hidden by VRD's filter.
     - serious
     - A loop-gain run of the servo, broken between its replica and its
       sensing gate, with the real filter and Rd's gate as load.
     - row ``servo_stability`` (loop bench), at least 60° at every corner
     - built
