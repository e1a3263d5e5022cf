Budget
======

The input bias current I_B was fixed first, because Rd's drop and the sink's
noise pull against each other at 1.08 V. The capacitor ratio, the noise split
and the gain spread follow from it. Each table names the run that made it.
Block decks are in ``benches/blocks``, run with
``scripts/block_sim DECK CORNER`` on the schematic netlists. Whole-circuit
figures come from the signoff run of ``signoff/distia.toml``, in which
cgstage, ota and capfb are simulated from their extracted layouts and the
other cells from their schematics. That run predates the power-down
switches. In the signoff run with them, Zt, bandwidth and noise at tt and
ss_cold moved by under 1 %, and at ff_hot by up to 4 % (Zt at 5 kHz 94.7
instead of 90.8 MΩ, noise at 5 kHz 134 instead of 137 fA/√Hz), so the
README's results table is the current one.

Input bias current and ratio
----------------------------

I_B is 45 nA at typical by design. It comes from the constant-gm core through
a PMOS mirror of ten 1.25u/7u units, so it tracks the core's rppd resistor and
temperature. Every white noise term scales as √I_B at fixed voltage drops,
and Zt at a fixed ratio as 1/I_B, so halving I_B needs a lower ratio to keep
Zt with 10 nA of light under the project's 150 MΩ. C1 is four cap_cmim units
(1.0 pF at typical) at the centre of the 12 x 12 array and C2 the other 96
active units, a gain of 1 + C2/C1 = 25, which fills the 10 x 10 active array.
Rd's W/L halves with I_B so that its 0.2 V drop, its overdrive and r/R_DC
hold. The sinks' W/L halves too, which keeps their overdrive. Twice the stack's
replica current halves R_pr, so R_pr·C1 stays near 20 ms with C1 doubled and
AO − FB halves.

The candidates below were run with ``signoff sim signoff/distia.toml BENCH
--corner CORNER --schematic --samples 0``, every cell from its schematic. Each
changes one thing from the one above it. The last row is the signoff run,
with cgstage, ota and capfb extracted. Zt is at 5 kHz and tt, noise at
5 kHz and 1 kHz at the corner named, integrated noise from 10 Hz to 10 kHz
at tt (``noise`` bench), THD at 1.08 V and tt, phase margin at tt, and
AO − FB at ff, 0 °C and 1.08 V. A dash marks a figure that the candidate's
runs did not make.

.. list-table:: Budget candidates
   :header-rows: 1

   * - Candidate
     - Zt (MΩ)
     - Bandwidth at ss_cold (kHz)
     - Noise 5 kHz tt / ff_hot (fA/√Hz)
     - Noise 1 kHz tt / ff_hot (fA/√Hz)
     - Integrated (pA)
     - THD (%)
     - Margin (°)
     - AO − FB (mV)
   * - Previous design, I_B 80 nA, gain 50, C1 two units (signoff run of the last release, extracted)
     - 110.8
     - 199
     - 178 / 212
     - 327 / 422
     - 32.1
     - 0.08
     - 71.7
     - 77
   * - I_B 45 nA, gain 25, Rd 0.2u/51u, sinks 0.15u/90u, CC 14 µm
     - 98.4
     - –
     - 123 / –
     - 207 / –
     - 20.2
     - –
     - 55.4
     - –
   * - CC 20 µm
     - 98.4
     - 142
     - 123 / 144
     - 207 / 264
     - 20.2
     - 0.33
     - 68.9
     - 42.7
   * - Rd 0.3u/76u, MFK 60 µm long
     - –
     - 119
     - – / 140
     - – / 246
     - –
     - –
     - –
     - –
   * - Rd 0.36u/92u, servo tail units 0.25 µm wide (dropped)
     - –
     - 104
     - 122 / 140
     - 212 / 256
     - 19.6
     - –
     - –
     - –
   * - Rd 0.3u/76u, sinks 0.3u/180u
     - 99.1
     - 120
     - 120 / 137
     - 196 / 242
     - 19.2
     - 0.30
     - 70.3
     - 42.8
   * - Without the LS sinks' gate filter
     - –
     - –
     - 121 / 137
     - 196 / 238
     - 19.1
     - –
     - –
     - –
   * - Chosen, with the fast mode (signoff run, extracted)
     - 100.7
     - 108
     - 120 / 137
     - 194 / 239
     - 18.9
     - 0.25
     - 73.1
     - 41.3

The 0.36u/92u Rd made the noise at 1 kHz worse, because its larger gate
current needs a wider servo tail, and it left VRD at 117 mV at ff_hot and
1.08 V. The lowest OUT of the pulse bench at ss_cold, with 11 nA of light, is
0.166 V (signoff run with the 20u/2u follower), 13 mV above the buffer sink's
saturation voltage of 0.153 V (``buffer_op.sp`` at ss_cold).

.. list-table:: I_B and Rd, ``rd`` bench and model bench in the signoff run
   :header-rows: 1

   * - Corner
     - I_B (nA)
     - Rd drop (mV)
     - R_DC (MΩ)
     - r (MΩ)
     - r/R_DC
     - C_D (fF)
   * - tt
     - 45.1
     - 204
     - 4.51
     - 5.22
     - 1.16
     - 154
   * - ss_cold
     - 36.4
     - 180
     - 4.94
     - 5.95
     - 1.21
     - 150
   * - ff_hot
     - 55.9
     - 239
     - 4.25
     - 4.70
     - 1.10
     - 159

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
     - 693
     - 6.0
     - 51.6
     - 33.9
     - 8.5
   * - tt, 1 kHz
     - 194
     - 24.9
     - 29.7
     - 43.1
     - 2.3
   * - tt, 5 kHz
     - 120
     - 53.3
     - 22.3
     - 23.0
     - 1.4
   * - ff_hot, 100 Hz
     - 833
     - 6.2
     - 40.7
     - 33.4
     - 19.6
   * - ff_hot, 1 kHz
     - 239
     - 21.8
     - 31.6
     - 40.5
     - 6.1
   * - ff_hot, 5 kHz
     - 137
     - 51.5
     - 21.9
     - 24.9
     - 1.6

The pseudo-resistor, the buffer, the capacitor array and the settle cell each
give under 0.2 %. At 5 kHz Rd leads, then the OTA and the sink (the model
bench splits 54 % Rd, 22 % sink and 22 % OTA at tt). The specification's
250 fA/√Hz holds at every corner (120, 107 and 137 fA/√Hz at tt, ss_cold and
ff_hot), and the stretch row's 150 fA/√Hz holds at tt. At 1 kHz the OTA's
input pair leads, and the project's 250 fA/√Hz holds at every corner (194,
163 and 239 fA/√Hz). Integrated from 10 Hz to 10 kHz, the input noise is
18.9 pA at tt, 16.0 pA at ss_cold and 22.3 pA at ff_hot (``in_int_pa``), so
the stretch row's 15 pA is missed at every corner. The bench's photodiode is
a noiseless source, so the shot noise of the 100 pA dark current
(5.7 fA/√Hz) is not in these figures.

Gain
----

Zt is r · (1 + C2/C1) · A_LS · A_buf. The capacitor ratio and the two
follower gains hardly move over the corners, so Rd's small-signal resistance
carries the whole spread. The factors are the model bench's, from its block
decks in the signoff run.

.. list-table:: Gain factors
   :header-rows: 1

   * - Factor
     - tt
     - ss_cold
     - ff_hot
   * - r at 5 kHz (MΩ)
     - 5.22
     - 5.95
     - 4.70
   * - C2/C1, FB's wiring included
     - 24.2
     - 24.2
     - 24.3
   * - A_LS
     - 0.884
     - 0.883
     - 0.883
   * - A_buf
     - 0.885
     - 0.880
     - 0.888
   * - Zt at 5 kHz, model (MΩ)
     - 100.4
     - 113.8
     - 90.4
   * - Zt at 5 kHz, ac bench (MΩ)
     - 100.7
     - 114.1
     - 90.8

Zt spreads from 90.8 to 114.1 MΩ, 5.2 dB above the specification's 50 MΩ at
ff_hot. The highest Zt with 10 nA of light, 136.0 MΩ at ss_cold, stays under
the project's 150 MΩ bound.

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

Together they take 43,984 µm². CSINK carries the sink's gate current through
its filter device, and its corner moves with that current. CVRD loads the
one-stage servo, so the servo is not band-limited below 1 Hz (the two-stage
servo tried for that, ``doc/attempts/noise_1k-2.txt``, failed in the whole
circuit). The LS sinks' own 2 pF filter on VBN was removed, because its
device's noise outweighed what it filtered (``doc/design_notes.rst``). The
OTA's Miller capacitor (20 µm a side, 400 µm²) and the drawn capacitor array
(39,085 µm² with its dummy ring) are not filters and are not in the total.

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
     - 326
     - 334
     - 265
     - at least 150
   * - VRD above VSS (mV)
     - 195
     - 211
     - 162
     - at least 100
   * - AO − FB (mV), at the corner's own supply
     - 17
     - 6
     - 28
     - within ±50

AO − FB is 41 mV at ff, 0 °C and 1.08 V, and VRD is 122 mV at ss, 70 °C and
1.08 V (rows ``ao_fb_ff_cold`` and ``vrd_headroom_ss_hot``). The supply
current is 13.9 µA at tt in the ``idle`` bench, against 40 µA allowed.
