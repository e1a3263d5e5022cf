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

Every block works at every crossing. One figure misses its limit.
AO − FB, the DC voltage across the pseudo-resistor, is 77 mV at ff_cold
against the ±50 mV of the ``ao_fb`` row. The case is kept as the row
``ao_fb_ff_cold`` in ``signoff/distia.toml``, at ff with bcs passives, 0 °C
and 1.08 V. The signoff run gives 77.1 mV there with the drawn blocks
extracted. Three attempts to meet it are recorded in ``doc/attempts``, and the
row is pending. VRD's headroom at ss, 70 °C and 1.08 V is kept as the row
``vrd_headroom_ss_hot``, which the signoff run meets at 130.5 mV.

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
     - 0.130
     - 0.628
     - 0.621
     - 0.632
     - 10
     - 0.363
   * - ff_cold
     - 0.235
     - 0.673
     - 0.667
     - 0.744
     - 77, missed
     - 0.486
   * - tt_cold
     - 0.232
     - 0.659
     - 0.653
     - 0.682
     - 29
     - 0.406
   * - tt_hot
     - 0.136
     - 0.647
     - 0.641
     - 0.666
     - 25
     - 0.418
   * - ss_bcs
     - 0.158
     - 0.626
     - 0.620
     - 0.629
     - 9
     - 0.323
   * - ff_wcs
     - 0.236
     - 0.698
     - 0.691
     - 0.726
     - 35
     - 0.507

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
     - 32.8
     - 171
     - 2.81
     - 4.54
     - 76.5
     - 49.0
     - 42.9
     - 0.12
     - 0.874
   * - ff_cold
     - 1.16
     - 1.14
     - 15.8
     - 141
     - 2.94
     - 5.35
     - 78.5
     - 49.0
     - 46.8
     - 0.86
     - 0.885
   * - tt_cold
     - 1.03
     - 1.18
     - 25.9
     - 205
     - 2.97
     - 5.42
     - 78.1
     - 49.0
     - 45.1
     - 0.35
     - 0.882
   * - tt_hot
     - 1.27
     - 1.15
     - 15.3
     - 123
     - 2.79
     - 4.51
     - 76.8
     - 49.0
     - 39.4
     - 0.28
     - 0.876
   * - ss_bcs
     - 1.22
     - 1.19
     - 50.3
     - 281
     - 2.99
     - 5.67
     - 77.9
     - 49.0
     - 33.3
     - 0.13
     - 0.879
   * - ff_wcs
     - 1.09
     - 1.14
     - 9.9
     - 59
     - 2.76
     - 4.36
     - 77.1
     - 49.0
     - 27.9
     - 0.41
     - 0.879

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
current on FB and the stack's 47 GΩ, it sets AO − FB at ff_cold.

With C1 at 0.50 pF (two cap_cmim units, ``capfb_ratio.sp`` at tt), the
pseudo-resistor's R·C1 stays between 14 and 24 ms at every crossing.
