Budget
======

The input bias current I_B was fixed first, because Rd's drop and the sink's
noise pull against each other at 1.08 V. The noise split, the gain split and
the operating point at the ends of the range follow from it. Every figure
below comes from a simulation of the schematic with the kit's models, and
each table names the deck and corner that made it. Block decks are in
``benches/blocks`` and run with ``scripts/block_sim DECK CORNER``. The
corners ``ss_cold`` (ss, 0 °C, 1.08 V, wcs passives) and ``ff_hot_low``
(ff, 70 °C, 1.08 V, bcs passives) are the two ends that the stack must
survive.

Input bias current
------------------

I_B is 80 nA at typical by design. It comes from the constant-gm core through
a PMOS mirror, so it tracks the core's rppd resistor and temperature. At
80 nA the −3 dB bandwidth at D is 315 kHz at tt and 279 kHz at ss_cold with the
1 pF photodiode (``cgstage_ac.sp``), while Rd's drop stays near 0.2 V with a
DC resistance of about 2.6 MΩ.

.. list-table:: I_B and the core, from ``inbias_op.sp`` and ``bias_gm_op.sp``
   :header-rows: 1

   * - Corner
     - Core current (µA)
     - I_B (nA)
     - Rd drop (mV)
     - R_DC (MΩ)
     - r (MΩ)
     - r/R_DC
   * - tt
     - 0.998
     - 84.5
     - 217
     - 2.56
     - 3.03
     - 1.18
   * - ss_cold
     -
     - 70.7
     - 197
     - 2.78
     - 3.43
     - 1.23
   * - ff_hot_low
     -
     - 101
     - 234
     - 2.31
     - 2.57
     - 1.11

Noise
-----

The input-referred noise at 5 kHz is 186 fA/√Hz at tt in the ``noise`` bench
of the whole circuit. The table splits it with the input stage's own deck
(``cgstage_noise.sp``, the input stage with its bias and its sink, 156
fA/√Hz in total at tt) and the OTA's open-loop deck (``ota_open.sp``,
260 nV/√Hz at 5 kHz, referred to the input through r·A_LS = 2.68 MΩ).

.. list-table:: Input noise at 5 kHz (fA/√Hz)
   :header-rows: 1

   * - Source
     - tt
     - ss_cold
     - ff_hot
   * - Rd, channel and flicker
     - 125
     - 113
     - 146
   * - bias sink
     - 79
     - 74
     - 88
   * - LS follower and its sink
     - 19
     - 19
     - 24
   * - LS sink's gate filter device
     - 3.9
     - 1.1
     - 26
   * - photodiode-capacitance term (M1 and the VCG line)
     - 2.4
     - 2.4
     - 2.6
   * - OTA input pair
     - 94
     -
     -
   * - whole circuit, ``noise`` bench
     - 186
     - 164
     - 236

The OTA's input pair is the second largest term. Its devices are 1 µm² each,
because the kit's gate current sets the pseudo-resistor's offset (see the
design notes), and flicker noise dominates at that size. The bench's
photodiode is a noiseless source, so the shot noise of the 100 pA dark current
(5.7 fA/√Hz) is not in the bench figure. Added in quadrature it changes the
total by less than 0.1 fA/√Hz.

Gain
----

Zt is r · (1 + C2/C1) · A_LS · A_buf. The capacitor ratio and the two
follower gains hardly move over the corners, so Rd's small-signal resistance
carries the whole spread.

.. list-table:: Gain factors at 1 kHz
   :header-rows: 1

   * - Factor
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - r (MΩ)
     - 3.02
     - 3.41
     - 2.54
     - ``cgstage_ac.sp``
   * - 1 + C2/C1, OTA gain included
     - 48.0
     -
     -
     - ``capfb_stage.sp``
   * - A_LS
     - 0.887
     - 0.886
     - 0.886
     - ``cgstage_ac.sp``
   * - A_buf
     - 0.883
     -
     -
     - ``buffer_op.sp``
   * - Zt at 5 kHz (MΩ)
     - 113.5
     - 127.9
     - 94.8
     - ``ac`` bench

The lowest Zt, 94.8 MΩ at ff_hot, is 5.6 dB above the specification's
50 MΩ.

Operating point at the ends of the range
----------------------------------------

.. list-table:: Input stage at 1.08 V, from ``inbias_op.sp``
   :header-rows: 1

   * - Node or margin
     - ss_cold
     - ff_hot_low
     - Need
   * - D (V)
     - 0.883
     - 0.846
     -
   * - M1 V_DS (mV)
     - 301
     - 337
     - at least 150
   * - VRD above VSS (mV)
     - 197
     - 122
     - at least 100
   * - IN (V)
     - 0.582
     - 0.508
     -
   * - sink above saturation (mV)
     - 268
     - 86
     - at least 50
   * - Rd pinch-off margin with 10 nA of light
     - 36 %
     - 54 %
     - at least 30 %
   * - DL (V)
     - 0.623
     - 0.673
     - 0.45 to VDD − 0.25

The supply current is 13.1 µA at tt in the ``idle`` bench, against 40 µA
allowed.
