Design review
=============

The plan of distia was reviewed before any circuit was drawn, and a second
review of the plan added two cases. A third review, after the first
circuit, added findings 13 to 23, a fourth, after the extracted core,
findings 24 to 30, and a fifth, after SETTLE and PD, findings 31 to 37. Finding 38 came from a run at a crossing of the ranges. Each finding below is kept with its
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
       ``ac`` bench's Zt with 10 nA of light, the pulse figure is 1.5 % low
       at tt, 1.1 % low at ss_cold and 3.6 % low at ff_hot in the signoff
       run with the drawn blocks extracted. No row compares the two.
     - built
   * - 4
     - The front end inverts, so a signed Zt is negative and the raw phase
       wraps near 180°.
     - serious
     - Zt is −ΔV(OUT)/ΔI_ph and the phase comes from −V(OUT)/I_ph, unwrapped,
       relative to 1 kHz.
     - ``tests/test_measure.py`` (a synthetic inverting response across
       ±180°), ``ac`` bench at ff_hot, where the phase departure reads 7.1°
       in the signoff run.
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
     - row ``bandwidth`` at ss_cold (199 kHz in the signoff run). The ``rd``
       bench prints D's capacitance from a small-signal probe. It is 138,
       134 and 143 fF at tt, ss_cold and ff_hot with cgstage extracted, above
       the 0.1 pF of the plan, and the bandwidth row still holds with four
       times margin.
     - built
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
     - row ``fb_leakage`` (loop bench at ff_hot), missed at 1.29 pA,
       ``benches/blocks/pseudores_iv.sp`` for the pseudo-resistor's value at
       the operating point, rows ``recovery_power`` and ``recovery_light``,
       and ``make recovery_crossings`` (``doc/long_runs.rst``). Recovery
       after a light step takes over 100 ms at tt and ss_cold.
     - built, fb_leakage and recovery_light pending
   * - 9
     - At ff, 70 °C and 1.08 V the input stack is tightest.
     - minor
     - An operating-point check at that crossing.
     - rows ``m1_headroom`` and ``vrd_headroom`` at 1.08 V, and the
       crossings run (``doc/crossings.rst``)
     - built
   * - 10
     - With Rd's servo referred to VSS, VDD ripple reaches AO amplified 50 to
       130 times.
     - minor
     - VRD's replica and filter are referred to VDD.
     - row ``supply_rejection`` (worst gain from VDD to OUT from 100 Hz to
       10 kHz, at most 2)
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
     - ``doc/crossings.rst``, rows ``ao_fb_ff_cold`` and
       ``vrd_headroom_ss_hot``
     - built
   * - R2.1
     - An asymmetric pseudo-resistor moves AO's mean under a sustained
       0.2 V sine, which a 5 ms run from .op cannot show.
     - serious
     - The pseudo-resistor is a linear stack whose sections each see a
       quarter of the swing, and the swing run lets AO settle under the sine
       for 81 ms (four of the element's slowest time constants) before it
       takes THD over the last five periods.
     - rows ``swing``, ``thd`` and ``thd_mismatch``, figure
       ``swing.ao_shift_mv``
     - built
   * - R2.2
     - The servo that sets VRD has no stability check, and its ringing would
       be hidden by VRD's filter.
     - serious
     - A loop-gain run of the servo, broken between its replica and its
       sensing gate, with the real filter and Rd's gate as load.
     - row ``servo_stability`` (loop bench), at least 60° at every corner
     - built
   * - 13
     - The pseudo-resistor spreads a thousand times, so at ff_hot its pole
       near 500 Hz fails phase_flat and the pulse row, and at ss_cold a light
       step takes 2 s.
     - serious
     - A linear stack of four balanced pairs, each gate biased from a
       replica at a tap of a divider from AO to DLR, with R from 24 to
       44 GΩ over the corners. Recovery is still over 100 ms.
     - rows ``phase_flat``, ``function``, ``recovery_power`` and
       ``recovery_light``, ``pseudores_iv.sp`` at every corner
     - built, recovery_light pending
   * - 14
     - FB's gate current is ten times its budget and sets AO 150 mV off FB.
     - serious
     - R chosen so that AO - FB stays within 50 mV with that current.
       The FB current itself is out of reach (three attempts).
     - rows ``ao_fb``, ``ao_fb_mismatch``, ``fb_leakage``
     - built, fb_leakage pending
   * - 15
     - Bias-core flicker reaches the input below 2 kHz, 448 fA/√Hz at 1 kHz.
     - serious
     - Bias core and reference 16 times larger, Rd twice, sink filter sized
       from its gate current. With I_B at 45 nA the 1 kHz row is met at
       every corner (194, 163 and 239 fA/√Hz on the extracted core).
     - row ``noise_1k``, noise bench's ``in_100_fa`` and ``share_1k_*``,
       the model bench's ``in_int_pa`` (stretch row ``noise_integrated``,
       19.3 pA at tt against 15)
     - built
   * - 16
     - Noise at 5 kHz holds by 0.5 dB on the schematic.
     - serious
     - Quieter bias lines, and noise_5k run on the extracted core.
     - row ``noise_5k`` with cgstage, ota and capfb extracted
     - built
   * - 17
     - A larger C1 or a lower ratio loses the OTA loop's phase margin.
     - serious
     - C1 at two units with the ratio kept at 49, Miller capacitor from 11 to
       14 µm a side.
     - row ``stability`` at every corner
     - built
   * - 18
     - A lower I_B clips the pulse row and starves Rd.
     - serious
     - I_B kept near 80 nA, a row on Zt's upper bound.
     - rows ``zt_5k_light_max`` and ``rd_ratio``
     - built
   * - 19
     - A saturating balanced pair moves AO by 101 mV under the full sine at
       ff_hot.
     - serious
     - The four-section stack, and the swing run from the settled level.
     - rows ``swing``, ``thd``, ``thd_mismatch``, figure
       ``swing.ao_shift_mv``
     - built
   * - 20
     - Rd's gate current rules out a high-resistance gate feed and steers
       the servo's tail.
     - serious
     - Rd's gate on VRD only, servo tail at least five times the gate
       currents of Rd and its replica.
     - row ``servo_tail`` at ff_hot, ``rd`` bench's gate currents and
       servo error
     - built
   * - 21
     - The swing bench fixes its amplitude, so the largest swing at 1 % THD
       is unknown.
     - minor
     - A make target that raises the amplitude until THD reaches 1 %.
     - ``make swing_max`` (``doc/long_runs.rst`` and the datasheet's THD
       plot)
     - built
   * - 22
     - VRD runs out of range at ss, 70 °C and 1.08 V.
     - minor
     - Rd at 0.3u/76u. VRD sits at 162 mV at ff_hot and 122 mV at ss,
       70 °C, both at 1.08 V (``rd`` bench in the signoff run, cgstage
       extracted).
     - rows ``vrd_headroom`` and ``vrd_headroom_ss_hot``,
       ``doc/crossings.rst``
     - built
   * - 23
     - The loop bench rewires the top level by hand.
     - minor
     - A test compares the loop deck's instances, nets and wire loads with
       the top level's, apart from the two breaks.
     - ``tests/test_loop_wiring.py``
     - built
   * - 24
     - Shorting AO to FB while SETTLE is high leaves the OTA a follower
       driving all of C2 with a few degrees of margin.
     - serious
     - No switch on FB or across C1. SETTLE raises the stack's replica
       currents through drain-side boost switches, so the stack falls to
       tens of MΩ and the loop keeps its β.
     - row ``stability_settle`` (loop bench with SETTLE high) at every
       corner, and the settle bench's power-up with SETTLE held
     - built
   * - 25
     - OUT cannot settle to 5 mV within 5 ms of SETTLE falling.
     - serious
     - Rows of at most 50 ms to 5 mV and at most 20 mV of release step. C1
       at four units and twice the replica current keep R_pr·C1 near 20 ms
       with half the AO − FB.
     - rows ``settle_ms``, ``settle_light_ms`` and ``settle_step_mv`` at every corner
     - built, met with the two-phase release
   * - 26
     - A threshold element across C1 still leaves about 4·R_pr·C1 of
       recovery after a light step.
     - serious
     - A detector on the OTA's first-stage output with a hold of 1 to 2 ms
       was built twice and taken out twice. The first hold node floated
       while source stepping had the supply low. The second, clamped so no
       node hangs on a nanoamp, settled a light step in 22 ms at tt in a
       scratch deck, but the operating points at ss_cold and ff_hot then
       fell back to a transient one (``doc/design_notes.rst``).
     - row ``recovery_light`` at every corner without SETTLE
     - not built, listed in ``signoff/pending``
   * - 27
     - Zt with 10 nA of light passes 150 MΩ at ss_cold when I_B halves.
     - serious
     - I_B at 45 nA with a ratio of 25, chosen by the candidates in
       ``doc/budget.rst``.
     - row ``zt_5k_light_max`` at every corner, and the pulse bench's lowest
       OUT at ss_cold (figure ``pulse.v_full``)
     - built
   * - 28
     - Power-down as first written leaves the output follower and the
       filtered sinks on.
     - serious
     - PD pulls AO, OUT and STAGE1 to their rails, opens the divider at
       DLR, pulls VBP and VRD to VDD and VBN to VSS, and discharges SINKG,
       SINKRG, VCG and VCGRG. VBNF no longer exists. A switch cuts the
       follower's drain.
     - rows ``pd_supply`` (read over a millisecond after 18 ms of
       power-down), ``pd_out`` and ``wake_ms`` from the power-down bench
     - built
   * - 29
     - A longer Rd lowers the drain pole and the servo's tail ratio.
     - minor
     - Rd at 0.3u/76u, chosen from D's capacitance, its flicker at 1 kHz
       and its gate current together. A 0.36u/92u candidate was dropped.
     - figure ``rd.d_cap_ff`` at every corner, row ``servo_tail`` at ff_hot
     - built
   * - 30
     - The chopper's decision run cannot see its largest ripple without
       mismatch.
     - minor
     - The decision run chops the whole circuit on mismatch samples 1 to 8
       at ff_hot and ss_cold and judges the worst sample.
     - ``scripts/chopper_trial`` on ``benches/blocks/chopper_trial.sp``
     - run, the chopped OTA missed both bounds and is not built
       (``doc/design_notes.rst``, ``signoff/pending``)
   * - 31
     - Moving five C2 units onto AO for the low gain range raises the OTA
       loop's feedback factor from 4/100 to 9/100, and the 0.6 pF Miller
       capacitor then leaves 47 to 53° of margin.
     - serious
     - The compensation is sized for both ranges, or switched with GAIN.
     - the loop bench in both ranges at every corner, also with SETTLE
       high, and the bandwidth at ss_cold in both ranges
     - not built, the second gain range is listed in ``signoff/pending``
   * - 32
     - 100 nA of light at ss_cold rails the OTA low, the stack drains FB
       towards 0.35 V within about 12 ms, and 2 ms of SETTLE leave OUT on its
       rail for minutes after the light ends.
     - serious
     - The stack is kept from draining FB while the OTA rails, or the fast
       mode moves FB as fast in both directions, and the host raises SETTLE
       again while OUT stays on a rail.
     - a project row on 100 nA held for 100 ms then dark, with SETTLE as
       the datasheet says, at every corner
     - not built, recovery after light steps and overloads is listed in
       ``signoff/pending``
   * - 33
     - A delay capacitor held only by a small current floats while source
       stepping has the supply low, and an earlier timer lost the operating
       point at ss_cold in every run.
     - serious
     - The operating point is made sturdy first (``doc/design_notes.rst``).
       Every node of the delay sits at a rail through a conducting device in
       both DC states, and a Schmitt trigger ends the delay.
     - the settle, settle_light, recovery and power-down benches at every corner with the delay in the circuit, each refusing a fallback operating point; the delay's timing node printed at VDD with SETTLE low (figure ``settle.timing_v``) and at VSS with SETTLE high (``benches/blocks/settle_delay.sp``)
     - built, no whole-circuit operating point fell back in the signoff run
   * - 34
     - A minimum NMOS reset switch leaks 0.14 to 0.29 nA at ff_hot, so a
       timer of a few tenths of a nanoamp stretches or never ends there, and
       the stack stays at 43 MΩ.
     - serious
     - The timing current is at least ten times the reset switch's leakage
       at ff_hot, and the delay is printed at every corner and crossing.
     - row ``delay_timing_ratio`` at ff_hot, 228 in the signoff run; the delay, timing current and leakage at every corner and crossing (``doc/crossings.rst``)
     - built
   * - 35
     - A supply sweep to each operating point costs about 259 s of CPU, and
       CI solves about 62 of them.
     - minor
     - The way to the operating point is chosen by the CPU time of the whole
       of CI.
     - the signoff run's time with the warm start (``doc/design_notes.rst``), and ``make op_mismatch`` on the ac bench at ss_cold (``doc/long_runs.rst``)
     - built, a warm start from a supply sweep that runs in an ngspice of its own
   * - 36
     - With Rd's replica sink on SINKG, the filter diodes carry 2.6 and
       1.3 nA at ff_hot, and one discharge switch on SINKG and two on SINKRG
       part their drops again.
     - minor
     - SINKG takes two discharge switches and SINKRG one, as the diodes
       carry two gates and one.
     - row ``pd_supply`` at ff_hot and ``wake_ms`` at every corner in the power-down bench
     - built, 83.9 nA at ff_hot and wake_ms 7.7 to 24.4 ms
   * - 37
     - The low range's THD grows with amplitude, and a sine sized for
       320 mVpp reads about 1.05 % at ss_cold with five units.
     - minor
     - The low range's swing bench sizes its sine for 300 mVpp.
     - the low range's swing bench at every corner and its THD on the 8
       mismatch samples
     - not built, the second gain range is listed in ``signoff/pending``
   * - 38
     - ss, bcs passives, 1.08 V, 70 °C and 10 nA of light put OUT's swing
       into the buffer sink's triode region, THD 1.86 %.
     - serious
     - A 20u/2u follower lifts OUT by 65 mV.
     - rows ``swing_ss_bcs`` and ``thd_ss_bcs`` at 0 and 70 °C
     - built, THD at most 0.33 % (signoff run, core extracted)
