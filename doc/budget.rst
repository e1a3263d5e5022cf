Budget
======

The input bias current I_B was fixed first, because Rd's drop and the sink's
noise pull against each other at 1.08 V. The capacitor ratio, the noise split
and the gain spread follow from it. Each table names the run that made it.
Block decks are in ``benches/blocks``, run with
``scripts/block_sim DECK CORNER`` on the schematic netlists. Whole-circuit
figures come from the signoff run of ``signoff/distia.toml``, in which
cgstage, ota and capfb are simulated from their extracted layouts and the
other cells from their schematics.

Input bias current and ratio
----------------------------

I_B is 80 nA at typical by design. It comes from the constant-gm core through
a PMOS mirror, so it tracks the core's rppd resistor and temperature. A lower
I_B raises Rd and Zt, but the ``zt_5k_light_max`` row (at most 150 MΩ with
10 nA of light, so that a light step stays inside OUT's swing) is 141 MΩ at
ss_cold, and the pulse row and Rd's ratio r/R_DC lose margin, so I_B stays at
80 nA. C1 is two cap_cmim units (0.50 pF at typical) and C2 is 98 units, a
ratio of 49. The two units of C1 keep R·C1 of the pseudo-resistor between 10
and 40 ms, and the Miller capacitor grew to 14 µm a side to keep the OTA
loop's margin with that load.

.. list-table:: I_B and Rd, from ``inbias_op.sp`` and ``bias_gm_op.sp``
   :header-rows: 1

   * - Corner
     - Core current (µA)
     - I_B (nA)
     - Rd drop (mV)
     - R_DC (MΩ)
     - r (MΩ)
     - r/R_DC
   * - tt
     - 1.13
     - 79.3
     - 203
     - 2.56
     - 2.97
     - 1.16
   * - ss_cold
     - 0.94
     - 63.0
     - 179
     - 2.85
     - 3.45
     - 1.21
   * - ff_hot
     - 1.46
     - 104
     - 240
     - 2.29
     - 2.53
     - 1.10

Noise
-----

The noise bench gives the input-referred noise and each block's share of the
output noise power at 100 Hz, 1 kHz and 5 kHz. It sums the per-device noise
that ngspice reports, by the cell each device sits in. A block's share
includes the noise that its bias lines carry into the signal path, so the
bias core's flicker appears under ``bias_gm`` and the sink's and the servo's
under ``inbias``.

.. list-table:: Input noise and shares of the output noise power, noise bench in the signoff run
   :header-rows: 1

   * - Corner and frequency
     - Input noise (fA/√Hz)
     - cgstage (%)
     - inbias (%)
     - ota (%)
     - bias_gm (%)
   * - tt, 100 Hz
     - 1258
     - 10.3
     - 54.5
     - 32.6
     - 2.7
   * - tt, 1 kHz
     - 327
     - 20.0
     - 31.2
     - 48.2
     - 0.6
   * - tt, 5 kHz
     - 178
     - 45.7
     - 21.1
     - 33.1
     - 0.0
   * - ff_hot, 100 Hz
     - 1554
     - 8.6
     - 44.7
     - 34.1
     - 12.6
   * - ff_hot, 1 kHz
     - 422
     - 25.0
     - 27.0
     - 45.9
     - 2.1
   * - ff_hot, 5 kHz
     - 212
     - 44.4
     - 18.7
     - 36.7
     - 0.2

The pseudo-resistor, the buffer and the capacitor array each give under
0.1 %. At 5 kHz, Rd's channel and flicker noise in cgstage lead, and the
specification's 250 fA/√Hz holds at every corner (178, 156 and 212 fA/√Hz at
tt, ss_cold and ff_hot). At 1 kHz the OTA's input pair leads. Its devices are
1 µm² each, because the kit's gate current on FB sets the pseudo-resistor's
offset, and flicker noise dominates at that size, so the project's 1 kHz row
is missed (see ``doc/attempts/noise_1k-*.txt``). Integrated from 10 Hz to
10 kHz, the input noise is 32.1 pA at tt, 26.7 pA at ss_cold and 39.3 pA at
ff_hot (``in_int_pa``). The bench's photodiode is a noiseless source, so the
shot noise of the 100 pA dark current (5.7 fA/√Hz) is not in these figures.
Added in quadrature it changes the total at 5 kHz by less than 0.1 fA/√Hz.

Gain
----

Zt is r · (1 + C2/C1) · A_LS · A_buf. The capacitor ratio and the two
follower gains hardly move over the corners, so Rd's small-signal resistance
carries the whole spread.

.. list-table:: Gain factors
   :header-rows: 1

   * - Factor
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - r at 5 kHz (MΩ)
     - 2.95
     - 3.43
     - 2.50
     - ``cgstage_ac.sp``
   * - C2/C1
     - 49.0
     - 49.0
     - 49.0
     - ``capfb_ratio.sp``
   * - A_LS
     - 0.887
     - 0.885
     - 0.886
     - ``cgstage_ac.sp``
   * - A_buf at 1 kHz
     - 0.883
     - 0.880
     - 0.885
     - ``buffer_op.sp``
   * - product (MΩ)
     - 113.2
     - 131.0
     - 96.2
     -
   * - Zt at 5 kHz (MΩ)
     - 110.8
     - 128.5
     - 93.8
     - ``ac`` bench, signoff run

The product of the block figures is 2 to 3 % above the ac bench. Zt spreads
from 93.8 to 128.5 MΩ, a ratio of 1.37, of which r alone gives 1.37. The
lowest Zt is 5.5 dB above the specification's 50 MΩ, and the highest Zt with
10 nA of light, 141.3 MΩ at ss_cold, stays under the project's 150 MΩ bound.

Filter capacitors
-----------------

Every filter capacitor is a cap_cmim, drawn square. The areas are those of
the capacitor itself, without the space around it.

.. list-table:: Filter capacitors
   :header-rows: 1

   * - Capacitor
     - Cell
     - Node
     - Value (pF)
     - Side (µm)
     - Area (µm²)
   * - CVBN
     - bias_gm
     - VBN to VSS
     - 2
     - 36.5
     - 1,332
   * - CVBP
     - bias_gm
     - VBP to VDD
     - 2
     - 36.5
     - 1,332
   * - CVCG
     - inbias
     - VCG to VSS
     - 2
     - 36.5
     - 1,332
   * - CFK
     - cgstage
     - VBNF to VSS
     - 2
     - 36.5
     - 1,332
   * - CSINK
     - inbias
     - SINKG to VSS
     - 30
     - 141.4
     - 19,994
   * - CVRD
     - inbias
     - VRD to VDD
     - 30
     - 141.4
     - 19,994

Together they take 45,316 µm². CSINK is sized from the gate current that the
sink's filter device carries, which puts the filter's corner near 60 Hz at
ff_hot. CVRD loads the one-stage servo, whose loop gain crosses unity near
400 Hz at tt and ff_hot and 335 Hz at ss_cold (loop bench in the signoff
run), so the servo is not band-limited below 1 Hz. The two-stage servo that
was tried for that (``doc/attempts/noise_1k-2.txt``) failed in the whole circuit. The OTA's Miller capacitor
(14 µm a side, 196 µm²) and the drawn capacitor array (39,085 µm² with its
dummy ring) are not filters and are not in the total.

Operating point at the ends of the range
----------------------------------------

.. list-table:: Input stage at 1.08 V, rows of the signoff run
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Need
   * - M1 V_DS (mV)
     - 362
     - 334
     - 335
     - at least 150
   * - VRD above VSS (mV)
     - 196
     - 220
     - 127
     - at least 100
   * - AO − FB (mV), at the corner's own supply
     - 30
     - 11
     - 42
     - within ±50

The supply current is 13.7 µA at tt in the ``idle`` bench, against 40 µA
allowed.
