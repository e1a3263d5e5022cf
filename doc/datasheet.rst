distia datasheet
================

distia is a low-noise photocurrent front end for the optical channel of a
wearable PPG chip, in IHP SG13G2 with sg13_lv MOS devices. You place it next
to an on-chip photodiode. It turns the photocurrent into a voltage with about
110 MΩ of transimpedance at 5 kHz and 178 fA/√Hz of input noise there, at
typical conditions, from 13.7 µA. It has no trim.

The photocurrent enters the source of a common-gate device M1, whose drain
load Rd is a long PMOS in triode. A servo sets Rd's gate so that its DC
resistance follows an rppd reference. A source follower shifts the drain
voltage to the input of a Miller OTA, and the capacitors C1 and C2 around the
OTA multiply it by 1 + C2/C1 = 50. A linear PMOS pseudo-resistor across C1
sets the OTA's DC point, and an NMOS follower drives OUT. The front end
inverts, so OUT falls as light rises. Because the pseudo-resistor and C1 form
a high-pass at 7 to 15 Hz, OUT carries the signal and not the DC light level.

Block diagram
-------------

::

   VDD ──┬──────────────────────────────────────┬────────────┐
         Rd (PMOS, gate VRD from the servo)      C2, 90 units  C2, 8 units to VSS
         │                                       │
         D ── LS ── DL ──(+)                     FB ──┬── C1 ──┐
         │               OTA ──────────── (−)          └─ pseudo-R ┤
   VCG ─ M1                └──────────────────────────────────── AO ─┴─ buffer ── OUT
         │
   IN ───┤  photodiode cathode, anode on VSS
         sink I_B = 80 nA, gate filtered
   VSS ──┘

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - ground
     - 0 V, substrate and photodiode anode
   * - IN
     - input
     - photodiode cathode, held near 0.52 to 0.57 V by M1, 0 to 10 nA of DC
       light besides the dark current
   * - OUT
     - output
     - into up to 2 pF, quiescent 0.34 V (ss_cold), 0.50 V (tt) and 0.66 V
       (ff_hot)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 70 °C
   * - Photodiode
     - 1 pF with 100 pA of dark current, the bench model
   * - DC light
     - 0 to 10 nA
   * - Load at OUT
     - up to 2 pF

The three corners are tt (tt MOS, 1.2 V, 27 °C), ss_cold (ss MOS, 1.08 V,
0 °C, wcs passives) and ff_hot (ff MOS, 1.32 V, 70 °C, bcs passives). Swing
and THD are taken at 1.08 V at each corner.

Performance
-----------

Each figure names where it comes from. "ext" is the signoff run of
``signoff/distia.toml``, with cgstage, ota and capfb simulated from their
extracted layouts and bias_gm, inbias, pseudores and buffer from their
schematics. "sch" is ``signoff sim signoff/distia.toml BENCH --schematic``
with every cell from its schematic. "model" is the equation model of
``model/distia_model.py``, filled by the ``model`` bench of the same signoff
run. Min and max are over the three corners.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Parameter
     - Limit
     - ss_cold
     - tt
     - ff_hot
     - Min
     - Max
     - Source
   * - Transimpedance at 5 kHz (MΩ)
     - ≥ 50
     - 128.5
     - 110.8
     - 93.8
     - 93.8
     - 128.5
     - ext
   * - Transimpedance with 10 nA of DC light (MΩ)
     - 50 to 150
     - 141.3
     - 117.0
     - 96.3
     - 96.3
     - 141.3
     - ext
   * - −3 dB bandwidth with the 1 pF photodiode (kHz)
     - ≥ 50
     - 199
     - 228
     - 269
     - 199
     - 269
     - ext
   * - −3 dB bandwidth with 10 nA of DC light (kHz)
     - ≥ 50
     - 201
     - 232
     - 274
     - 201
     - 274
     - ext
   * - Phase departure from 1 kHz, 100 Hz to 5 kHz (°)
     - ≤ 10
     - 3.4
     - 3.6
     - 6.7
     - 3.4
     - 6.7
     - sch
   * - Input noise at 5 kHz (fA/√Hz)
     - ≤ 250
     - 156
     - 178
     - 212
     - 156
     - 212
     - ext
   * - Input noise at 1 kHz (fA/√Hz)
     - ≤ 250
     - 273, missed
     - 327, missed
     - 422, missed
     - 273
     - 422
     - ext
   * - Input noise from 10 Hz to 10 kHz (pA)
     - ≤ 15, stretch
     - 27.4, missed
     - 32.7, missed
     - 40.6, missed
     - 27.4
     - 40.6
     - model
   * - Output swing at 1 kHz, 1.08 V (mVpp)
     - ≥ 300
     - 321
     - 320
     - 319
     - 319
     - 321
     - ext
   * - THD at that swing (%)
     - ≤ 1
     - 0.07
     - 0.08
     - 0.22
     - 0.07
     - 0.22
     - ext
   * - Largest swing at 1 % THD, 1.08 V (mVpp)
     - 
     - 556
     - 480
     - 398
     - 398
     - 556
     - sch, make swing_max
   * - Pulse transimpedance over 10 nA of light (MΩ)
     - ≥ 50
     - 139.7
     - 115.2
     - 92.9
     - 92.9
     - 139.7
     - ext
   * - Supply current (µA)
     - ≤ 40 at tt
     - 
     - 13.7
     - 
     - 
     - 
     - ext
   * - Gain from VDD to OUT at 1 kHz
     - ≤ 2
     - 1.02
     - 1.06
     - 1.22
     - 1.02
     - 1.22
     - ext
   * - OTA loop phase margin (°)
     - ≥ 60
     - 70.8
     - 71.7
     - 70.7
     - 70.7
     - 71.7
     - ext
   * - Servo phase margin (°)
     - ≥ 60
     - 93.1
     - 95.4
     - 106.2
     - 93.1
     - 106.2
     - ext
   * - Bias start-up after a 1 µs supply ramp (µs)
     - ≤ 100
     - 7.06
     - 6.59
     - 6.58
     - 6.58
     - 7.06
     - ext
   * - Recovery after power-up, to 5 mV (ms)
     - ≤ 100
     - over 200, missed
     - over 200, missed
     - 141, missed
     - 141
     - over 200
     - ext
   * - Recovery after a 0 to 10 nA light step, to 5 mV (ms)
     - ≤ 100
     - over 199, missed
     - 178, missed
     - 77
     - 77
     - over 199
     - ext
   * - AO − FB, the voltage across the pseudo-resistor (mV)
     - ±50
     - 10.5
     - 30.3
     - 42.4
     - 10.5
     - 42.4
     - ext
   * - DC current into FB (pA)
     - ≤ 0.1 at ff_hot
     - 
     - 
     - 1.29, missed
     - 
     - 
     - ext
   * - Rd's r over its DC resistance
     - ≤ 1.4
     - 1.21
     - 1.16
     - 1.08
     - 1.08
     - 1.21
     - ext
   * - M1's V_DS at 1.08 V (mV)
     - ≥ 150
     - 334
     - 362
     - 335
     - 334
     - 362
     - ext
   * - Rd's gate VRD at 1.08 V (mV)
     - ≥ 100
     - 220
     - 196
     - 127
     - 127
     - 220
     - ext
   * - Model's input noise at 5 kHz against the transistors' (dB)
     - ≤ 2
     - 0.23
     - 0.22
     - 0.24
     - 0.22
     - 0.24
     - model against ext

The phase departure is a schematic row of the specification, so its figures
above are the schematic's. The signoff run reads 3.6, 3.8 and 7.1° on the
extracted core. Figures at single conditions and over mismatch are below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Limit
     - Figure
     - Source
   * - AO − FB (mV)
     - ff, 0 °C, 1.08 V, bcs passives
     - ±50
     - 77.1, missed
     - ext
   * - VRD (mV)
     - ss, 70 °C, 1.08 V, wcs passives
     - ≥ 100
     - 130.5
     - ext
   * - Quiescent OUT, sigma of 16 mismatch samples (mV)
     - tt
     - ≤ 10, stretch
     - 5.7
     - ext
   * - THD, worst of 8 mismatch samples (%)
     - tt, 1.08 V
     - ≤ 1
     - 0.10
     - ext
   * - Transimpedance at 5 kHz, lowest of 8 mismatch samples (MΩ)
     - tt
     - ≥ 50
     - 100.3
     - ext
   * - AO − FB, largest of 8 mismatch samples (mV)
     - tt
     - ±50
     - 33.5
     - ext
   * - Input noise at 5 kHz (fA/√Hz)
     - tt
     - ≤ 150, stretch
     - 178, missed
     - ext

DC light
--------

DC light up to 10 nA leaves the signal path working. With 10 nA, Zt at
5 kHz rises by 3 to 10 % (to 96 to 141 MΩ) because Rd's small-signal
resistance grows with its drop, and the bandwidth stays above 200 kHz. The
pseudo-resistor absorbs the DC level, so OUT settles 21 to 28 mV lower than
in the dark (0.479 V against 0.503 V at tt, the ``recovery`` bench's
operating points in the signoff run). It gets there slowly, as the recovery
rows show.

Recovery
--------

The pseudo-resistor is 23 to 43 GΩ, and it carries only about 15 pA when a
large step drives it. After power-up the OTA rails, and after a 10 nA light
step OUT first clips near VSS. FB then crawls back through the
pseudo-resistor. OUT settles within 5 mV in 141 ms after power-up at ff_hot
and has not settled after 200 ms at tt and ss_cold. After the light step it
settles in 77 ms at ff_hot and 178 ms at tt, and has not settled after
199 ms at ss_cold. ``doc/long_runs.rst`` gives the same figures at the
crossings of the ranges (``make recovery_crossings``, schematic), and the
rows stand unmet in ``signoff/pending`` with three recorded attempts. Allow
a settling time of this order in your system after power-up and after a
large change of light.

Model
-----

``model/distia_model.py`` gives Zt(f), the bandwidth, the phase departure and
the input noise spectrum of the whole front end from its block parameters.
The ``model`` bench simulates small decks of the blocks at each corner (the
input stage with its bias, Rd's noise with quiet bias lines, the bias lines'
noise, the OTA with its loads, FB's capacitance, the capacitor array, the
pseudo-resistor and the buffer), fits white and flicker noise to each block's
spectrum, fills the model and prints it beside the whole circuit's figures.
The input noise sums six terms: Rd's channel and flicker noise, the sink's,
the OTA's input-referred noise divided by r·A_LS, the photodiode-capacitance
term, the VRD line through Rd's gate, and the dark current's shot noise.

.. list-table:: Model against transistors, ``model`` bench in the signoff run
   :header-rows: 1

   * - Figure
     - ss_cold model
     - ss_cold transistors
     - tt model
     - tt transistors
     - ff_hot model
     - ff_hot transistors
   * - Zt at 5 kHz (MΩ)
     - 127.8
     - 128.5
     - 110.3
     - 110.8
     - 93.4
     - 93.8
   * - Bandwidth (kHz)
     - 169
     - 199
     - 197
     - 228
     - 227
     - 269
   * - Phase departure (°)
     - 3.9
     - 3.6
     - 4.2
     - 3.8
     - 7.8
     - 7.1
   * - Input noise at 5 kHz (fA/√Hz)
     - 152.1
     - 156.1
     - 173.2
     - 177.7
     - 206.2
     - 212.0
   * - Input noise, 10 Hz to 10 kHz (pA)
     - 27.4
     - 26.7
     - 32.7
     - 32.1
     - 40.6
     - 39.3

The model reads the noise within 0.25 dB and Zt within 0.6 %, and it reads
the bandwidth 14 to 16 % low. Its OTA is reduced to two poles and its input
stage to two independent poles, which is a likely cause. The transistor figures of this table come from
the model bench's own whole-circuit runs. Rd's share of the power at 5 kHz is
44 to 48 % in the model, the sink's 17 to 20 %. With Rd's length typed a
decade short (the planted fault ``tests/faults/rd_short.patch``), the model's
Zt at tt falls to 8.26 MΩ against 8.29 MΩ on the transistors.

The integrated noise misses the specification's stretch goal of 15 pA at
every corner. Below 1 kHz the noise is flicker of the OTA's small input pair
and of the input bias lines (the ``noise`` bench's shares at 100 Hz and
1 kHz in ``doc/budget.rst``). A chopped OTA is the planned next step and is
not built.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area (µm²)
     - Source
   * - cgstage
     - 3,135
     - drawn, ``signoff run signoff/cgstage.toml``
   * - ota
     - 1,672
     - drawn, ``signoff run signoff/ota.toml``
   * - capfb
     - 39,085
     - drawn, ``signoff run signoff/capfb.toml``
   * - inbias
     - 67,600
     - estimated
   * - pseudores
     - 7,300
     - estimated
   * - bias_gm
     - 6,000
     - estimated
   * - buffer
     - 200
     - estimated
   * - whole front end
     - about 125,000
     - drawn blocks plus estimates, before top-level routing

The undrawn blocks are estimated from their schematics. Their device and
resistor areas are multiplied by 2.5 and their capacitor areas by 1.6, the
ratios of drawn area to device area found in the drawn input stage, OTA and
capacitor array. inbias is large because its two 30 pF filter capacitors
(CSINK and CVRD) take 40,000 µm² of MIM between them. The whole front end is
not placed or routed, so its area carries the uncertainty of these
estimates.

Plots
-----

.. figure:: plot_zt.png

   Zt and its phase against frequency at the three corners, in the dark
   (``ac`` bench, signoff run, cgstage, ota and capfb extracted).

.. figure:: plot_noise.png

   Input-referred noise of the transistors (solid, ``noise`` bench, signoff
   run) and of the model (dashed, ``model`` bench, same run) at the three
   corners.

.. figure:: plot_thd.png

   THD against output swing at 1 kHz and 1.08 V (``make swing_max``,
   schematic).

.. figure:: plot_step.png

   OUT after a 0 to 10 nA light step at 1 ms (``recovery`` bench, signoff
   run, cgstage, ota and capfb extracted).

.. figure:: layout_cgstage.png

   Input stage, 3,135 µm².

.. figure:: layout_ota.png

   OTA, 1,672 µm².

.. figure:: layout_capfb.png

   Capacitor array, 39,085 µm², C1 at the centre.

You redraw the plots with ``make plots`` after a signoff run and
``make swing_max``.

Not met
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Best figure
     - Why
   * - Input noise at 1 kHz
     - ≤ 250 fA/√Hz
     - 273 fA/√Hz at ss_cold, 422 at ff_hot
     - flicker of the OTA's 1 µm² input pair, which cannot grow without more
       gate current on FB
   * - Recovery after power-up
     - ≤ 100 ms
     - 141 ms at ff_hot, over 200 ms at tt and ss_cold
     - the pseudo-resistor carries about 15 pA to move FB
   * - Recovery after a light step
     - ≤ 100 ms
     - 77 ms at ff_hot, 178 ms at tt, over 199 ms at ss_cold
     - the same
   * - DC current into FB
     - ≤ 0.1 pA at ff_hot
     - 1.29 pA
     - the kit's gate tunnelling current
   * - AO − FB at ff, 0 °C, 1.08 V
     - ±50 mV
     - 77 mV
     - 47 GΩ of pseudo-resistor carrying about 1.6 pA of gate current
   * - Input noise at 5 kHz at tt (stretch)
     - ≤ 150 fA/√Hz
     - 178 fA/√Hz
     - Rd and the sink
   * - Integrated input noise (stretch)
     - ≤ 15 pA
     - 27.4 pA at ss_cold (model)
     - flicker below 1 kHz

The attempts behind each unmet row are in ``doc/attempts``.
