Crossings
=========

The three sign-off corners (tt, ss_cold and ff_hot) pair slow transistors with
cold and fast with hot. The specification's ranges allow other pairings, so
each block's shortest deck is also run once at the six crossings below. You
run them with::

    make crossings

which calls ``scripts/crossings``. It runs every deck through
``scripts/block_sim`` on the schematic netlists in ``build/cells``, with the
kit's corner libraries, and prints one table a block. The figures below come
from that run. No crossing runs on an extracted layout.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply (V)
     - Temperature (°C)
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.08
     - 70
     - wcs
   * - ff_cold
     - ff
     - 1.08
     - 0
     - bcs
   * - tt_cold
     - tt
     - 1.08
     - 0
     - typ
   * - tt_hot
     - tt
     - 1.08
     - 70
     - typ
   * - ss_bcs
     - ss
     - 1.08
     - 0
     - bcs
   * - ff_wcs
     - ff
     - 1.08
     - 70
     - wcs

Results
-------

Every block works at every crossing, and every figure meets its limit.
AO − FB, the DC voltage across the pseudo-resistor, is largest at ff_cold,
42 mV against the ±50 mV of the ``ao_fb`` row. The case is kept as the row
``ao_fb_ff_cold`` in ``signoff/distia.toml``, at ff with bcs passives, 0 °C
and 1.08 V, which the signoff run meets at 41.6 mV with the drawn blocks
extracted. VRD's headroom at ss, 70 °C and 1.08 V is kept as the row
``vrd_headroom_ss_hot``, which the signoff run meets at 123.6 mV.

The decks below hold no swing. OUT sits lowest at ss with bcs passives under
DC light, where the swing once reached the buffer sink's triode region, so
swing and THD under 10 nA of light there are kept as the rows
``swing_ss_bcs`` and ``thd_ss_bcs`` at 0 and 70 °C. The signoff run meets
them at 0.33 and 0.21 % of THD with the drawn blocks extracted.

.. list-table:: Whole circuit, ``distia_op.sp`` with no light (V)
   :header-rows: 1

   * - Crossing
     - VRD
     - DL
     - FB
     - AO
     - AO − FB (mV)
     - OUT
   * - ss_hot
     - 0.124
     - 0.615
     - 0.608
     - 0.614
     - 6
     - 0.411
   * - ff_cold
     - 0.280
     - 0.669
     - 0.664
     - 0.706
     - 42
     - 0.508
   * - tt_cold
     - 0.243
     - 0.641
     - 0.635
     - 0.651
     - 16
     - 0.431
   * - tt_hot
     - 0.158
     - 0.643
     - 0.636
     - 0.652
     - 15
     - 0.473
   * - ss_bcs
     - 0.154
     - 0.591
     - 0.585
     - 0.590
     - 5
     - 0.338
   * - ff_wcs
     - 0.310
     - 0.700
     - 0.693
     - 0.719
     - 26
     - 0.570

.. list-table:: Blocks
   :header-rows: 1

   * - Crossing
     - Core current (µA)
     - Rd's r/R_DC
     - Servo tail over gate currents
     - Sink margin (mV)
     - Input-stage Zt at 5 kHz (MΩ)
     - OTA GBW (MHz)
     - OTA gain (dB)
     - C2/C1
     - Pseudo-resistor (GΩ)
     - Its current with no voltage (pA)
     - Buffer gain
   * - ss_hot
     - 1.14
     - 1.19
     - 25.8
     - 206
     - 4.99
     - 3.89
     - 76.5
     - 24.00
     - 23.1
     - 0.14
     - 0.881
   * - ff_cold
     - 1.16
     - 1.16
     - 16.8
     - 214
     - 5.22
     - 4.71
     - 78.5
     - 24.00
     - 23.6
     - 1.02
     - 0.892
   * - tt_cold
     - 1.03
     - 1.19
     - 22.4
     - 251
     - 5.28
     - 4.72
     - 78.1
     - 24.00
     - 23.5
     - 0.40
     - 0.890
   * - tt_hot
     - 1.27
     - 1.17
     - 13.8
     - 179
     - 4.95
     - 3.90
     - 76.8
     - 24.00
     - 21.6
     - 0.36
     - 0.883
   * - ss_bcs
     - 1.22
     - 1.20
     - 39.9
     - 303
     - 5.32
     - 4.98
     - 77.9
     - 24.00
     - 17.7
     - 0.14
     - 0.888
   * - ff_wcs
     - 1.09
     - 1.18
     - 12.1
     - 131
     - 4.87
     - 3.74
     - 77.1
     - 24.00
     - 17.0
     - 0.67
     - 0.885

The core current comes from ``bias_gm_op.sp``. Rd's ratio, the servo's tail
and the sink margin (V(IN) above the sink's saturation voltage) come from
``inbias_op.sp``. The input stage's transresistance comes from
``cgstage_zin.sp``, which searches VRD and VCG for its own operating point, so
its VRD is not the servo's. GBW and gain come from ``ota_gbw.sp``, C2/C1 from
``capfb_ratio.sp``, the pseudo-resistor from ``pseudores_iv.sp`` and the
buffer's gain at 1 kHz from ``buffer_op.sp``.

The pseudo-resistor's current with no voltage across it is drawn from FB's
side. It is gate current of the stack devices, and it grows at ff and 0 °C
because their V_SG is largest there. Together with the OTA's own gate
current on FB and the stack's 24 GΩ, it sets AO − FB at ff_cold.

With C1 at 1.0 pF (four cap_cmim units), the pseudo-resistor's R·C1 stays
between 16 and 25 ms at every crossing.

Release delay
-------------

``benches/blocks/settle_delay.sp`` runs the settle cell with the bias core
from the schematic netlists,
FAST loaded by the pseudo-resistor's switch gates. It prints the delay from
SETTLE falling to FAST falling, the same after a 100 µs SETTLE pulse and
after a 1 ms PD pulse, the timing current with SETTLE high and the reset
switch's leakage with the timer running and its keeper off.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Delay (ms)
     - After a 100 µs SETTLE (ms)
     - After PD (ms)
     - Timing current (nA)
     - Reset leakage (pA)
   * - ss_hot
     - 6.23
     - 6.23
     - 6.31
     - 1.29
     - 0.09
   * - ff_cold
     - 4.16
     - 4.16
     - 4.23
     - 1.65
     - 0.66
   * - tt_cold
     - 5.78
     - 5.78
     - 5.85
     - 1.31
     - 0.17
   * - tt_hot
     - 4.81
     - 4.81
     - 4.89
     - 1.55
     - 0.34
   * - ss_bcs
     - 4.79
     - 4.79
     - 4.86
     - 1.42
     - 0.04
   * - ff_wcs
     - 5.75
     - 5.75
     - 5.82
     - 1.48
     - 1.28

The delay stays between 4.2 and 6.3 ms at the crossings, against 4.1 ms at
ff_hot and 7.7 ms at ss_cold, and the timing current is at least a thousand
times the reset switch's leakage at every crossing.
