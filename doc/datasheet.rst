distia datasheet
================

distia is a low-noise photocurrent front end for the optical channel of a
wearable PPG chip, in IHP SG13G2 with sg13_lv MOS devices. You place it next
to an on-chip photodiode. It turns the photocurrent into a voltage with about
105 MΩ of transimpedance at 5 kHz and 118 fA/√Hz of input noise there, at
typical conditions, from 13.9 µA. It has no trim.

The photocurrent enters the source of a common-gate device M1, whose drain
load Rd is a long PMOS in triode. A servo sets Rd's gate so that its DC
resistance follows an rppd reference. A source follower shifts the drain
voltage to the input of a Miller OTA, and the capacitors C1 and C2 around the
OTA multiply it by 1 + C2/C1 = 25. A linear PMOS pseudo-resistor across C1
sets the OTA's DC point, and an NMOS follower drives OUT. The front end
inverts, so OUT falls as light rises. Because the pseudo-resistor and C1 form
a high-pass at 6 to 12 Hz, OUT carries the signal and not the DC light level.

Block diagram
-------------

::

   VDD ──┬──────────────────────────────────────┬────────────┐
         Rd (PMOS, gate VRD from the servo)      C2, 88 units  C2, 8 units to VSS
         │                                       │
         D ── LS ── DL ──(+)                     FB ──┬── C1, 4 units ──┐
         │               OTA ──────────── (−)          └─ pseudo-R ┤
   VCG ─ M1                └──────────────────────────────────── AO ─┴─ buffer ── OUT
         │
   IN ───┤  photodiode cathode, anode on VSS
         sink I_B = 45 nA, gate filtered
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
     - photodiode cathode, held near 0.55 to 0.59 V by M1, 0 to 10 nA of DC
       light besides the dark current
   * - OUT
     - output
     - into up to 2 pF, quiescent 0.36 V (ss_cold), 0.54 V (tt) and 0.73 V
       (ff_hot), from the recovery bench's operating points in the signoff run
   * - SETTLE
     - input
     - CMOS on VDD, active high, no internal pull, see Control pins
   * - PD
     - input
     - CMOS on VDD, active high, no internal pull, see Control pins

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
and THD are taken at 1.08 V at each corner. They are also taken under 10 nA
of DC light at ss MOS with bcs passives, 1.08 V, 0 and 70 °C, where OUT sits
lowest.

Control pins
------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Level
     - Effect
   * - SETTLE
     - high
     - fast mode: the pseudo-resistor falls from 14 to 23 GΩ to 43 to
       108 MΩ, the bias filters of the sink and the gate bias are bypassed,
       and the servo of Rd's gate gets about 1 µA more tail current
   * - SETTLE
     - low
     - normal operation
   * - PD
     - high
     - power-down: every bias current stops, VBP and VRD go to VDD, VBN to
       VSS, the filter nodes are discharged, the pseudo-resistor's divider
       opens, and AO, OUT and the OTA's first stage go to their rails
   * - PD
     - low
     - normal operation

Drive SETTLE high while VDD ramps and hold it for 10 ms after VDD is within
range, then take it low. The OTA loop keeps 78.0° of margin or more with
SETTLE high (loop bench, signoff run), and no switch touches FB or shorts C1.

The release has two phases. SETTLE's fall ends the bypass of the bias filters
at once. An on-chip delay holds the pseudo-resistor's fast mode for longer,
while the sink's gate and Rd's servo settle, and a Schmitt trigger ends it.
The delay is reset while SETTLE or PD is high, so a short SETTLE pulse gives
the whole delay. Its timing current follows the bias and stays at least 228
times the reset switch's leakage (row ``delay_timing_ratio``, at least 10).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - Delay from SETTLE falling to FAST falling (ms)
     - 7.67
     - 5.69
     - 4.11
   * - Timing current (nA)
     - 1.09
     - 1.41
     - 1.95
   * - Step of OUT as FAST falls (mV)
     - 5.6
     - 6.4
     - 3.5
   * - OUT within 5 mV after SETTLE falls, dark (ms)
     - 7.7
     - 24.5
     - 20.6
   * - OUT within 5 mV after SETTLE falls, 10 nA of light (ms)
     - 45.3
     - 28.8
     - 21.5
   * - OUT within 5 mV after SETTLE falls after a wake-up (ms)
     - 7.7
     - 24.5
     - 20.6

The figures come from the settle and power-down benches of the signoff run,
core extracted. At the crossings of the ranges the delay lies between 3.65
and 7.67 ms (``benches/blocks/settle_delay.sp``, schematic, see
``doc/crossings.rst``). When FAST falls, OUT steps by the figure above within
50 µs. SETTLE's own fall moves OUT too, as the bypass ends and its switches
release their charge: by 3.5 mV at tt, 4.6 mV at ss_cold and 15.7 mV at
ff_hot over the next 50 µs in the dark, and by up to 17.3 mV at ff_hot under
light, read from the same runs' records. The fast mode removes that move
before FAST falls. Count the delay in your SETTLE timing: OUT is
settled to 5 mV at most 50 ms after SETTLE falls at every corner. With 2 ms of
SETTLE at power-up, OUT under 10 nA of light took 68 ms at ss_cold, because
the sink's gate was still 14 mV from its level, so hold SETTLE for the whole
10 ms.

The fast mode starts only with SETTLE. Nothing starts it after a large light
step.

To power the block down, take PD high. SETTLE may stay low. FAST is held low
in power-down, and the delay is reset. To wake the block, take SETTLE high,
then PD low, and take SETTLE low 10 ms after PD. The bias core starts again by
itself. OUT then settles as the table shows. In power-down the block draws
4.9 nA at tt and 83.9 nA at ff_hot, read over a millisecond after 18 ms of
power-down. The wake-up under light was not run.

Performance
-----------

Each figure comes from the signoff run of ``signoff/distia.toml``, with
cgstage, ota and capfb simulated from their extracted layouts and bias_gm,
inbias, pseudores, settle and buffer from their schematics, unless it says
"model". "model" is the equation model of ``model/distia_model.py``, filled
by the ``model`` bench of the same run. Min and max are over the three
corners. The schematic runs of every bench were not repeated for this
revision.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 10 10 10 10

   * - Parameter
     - Limit
     - ss_cold
     - tt
     - ff_hot
     - Min
     - Max
   * - Transimpedance at 5 kHz (MΩ)
     - ≥ 50
     - 115.7
     - 104.9
     - 100.0
     - 100.0
     - 115.7
   * - Transimpedance at 5 kHz, model (MΩ)
     -
     - 115.5
     - 104.7
     - 99.7
     - 99.7
     - 115.5
   * - Transimpedance with 10 nA of DC light (MΩ)
     - 50 to 150
     - 138.7
     - 117.6
     - 108.1
     - 108.1
     - 138.7
   * - Bandwidth with the 1 pF photodiode (kHz)
     - ≥ 50
     - 109
     - 121
     - 128
     - 109
     - 128
   * - Bandwidth with 10 nA of DC light (kHz)
     - ≥ 50
     - 105
     - 121
     - 130
     - 105
     - 130
   * - Phase departure from 1 kHz, 100 Hz to 5 kHz (°)
     - ≤ 10
     - 3.8
     - 4.0
     - 6.7
     - 3.8
     - 6.7
   * - Input noise at 5 kHz (fA/√Hz)
     - ≤ 250
     - 107
     - 118
     - 131
     - 107
     - 131
   * - Input noise at 5 kHz, model (fA/√Hz)
     -
     - 105
     - 117
     - 135
     - 105
     - 135
   * - Input noise at 1 kHz (fA/√Hz)
     - ≤ 250
     - 164
     - 195
     - 244
     - 164
     - 244
   * - Input noise from 10 Hz to 10 kHz, model (pA)
     - ≤ 15, stretch
     - 17.4
     - 19.9
     - 22.8
     - 17.4
     - 22.8
   * - Swing at 1 kHz and 1.08 V (mVpp)
     - ≥ 300
     - 322
     - 321
     - 321
     - 321
     - 322
   * - THD of that swing (%)
     - ≤ 1
     - 0.44
     - 0.35
     - 0.35
     - 0.35
     - 0.44
   * - Transimpedance of light pulses (MΩ)
     - ≥ 50
     - 138.7
     - 116.8
     - 105.4
     - 105.4
     - 138.7
   * - OTA loop phase margin (°)
     - ≥ 60
     - 74.1
     - 73.1
     - 72.1
     - 72.1
     - 74.1
   * - Worst gain from VDD to OUT, 100 Hz to 10 kHz
     - ≤ 2
     - 0.91
     - 0.97
     - 1.04
     - 0.91
     - 1.04
   * - Start-up of the bias core after a 1 µs ramp (µs)
     - ≤ 100
     - 8.58
     - 7.90
     - 7.81
     - 7.81
     - 8.58
   * - OUT in power-down (mV)
     - ±50
     - 0.0000
     - 0.0002
     - 0.010
     - 0.0000
     - 0.010
   * - Supply current (µA)
     - ≤ 40
     -
     - 13.9
     -
     -
     -
   * - Supply current in power-down (nA)
     - ≤ 100 at ff_hot
     - 0.45
     - 4.9
     - 83.9
     - 0.45
     - 83.9

The swing row sets its own amplitude for about 320 mVpp. ``make swing_max``
raises it until THD reaches 1 %, see ``doc/long_runs.rst``. Over eight
fixed-seed mismatch samples at tt, Zt at 5 kHz is at least 99.7 MΩ, THD at
1.08 V at most 0.42 %, AO − FB at most 17.3 mV, and the quiescent OUT
spreads with a sigma of 6.4 mV over sixteen samples.

DC light
--------

DC light up to 10 nA leaves the signal path working. With 10 nA, Zt at 5 kHz
rises by 8 to 20 %, because Rd's small-signal resistance grows with its
drop, and the bandwidth stays above 100 kHz (ac bench, signoff run). The pseudo-resistor absorbs the
DC level, so OUT carries the signal and not the light level, but it gets
there slowly after a step (see Recovery).

OUT's quiescent level falls with the light, by Rd's drop, and sits lowest at
ss MOS with bcs passives. There, at 1.08 V and under 10 nA, OUT still swings
319.6 mVpp with 0.33 % THD at 0 °C and 318.2 mVpp with 0.21 % at 70 °C
(``swing_bcs`` bench, signoff run, core extracted).

Recovery
--------

After power-up with SETTLE held for 10 ms, OUT comes within 5 mV of its final
level 35 ms after the supply ramp at tt, 18 ms at ss_cold and 31 ms at
ff_hot. After a 0 to 10 nA light step, which does not start the fast mode,
it takes 148 ms at tt, 168 ms at ss_cold and 78 ms at ff_hot (recovery bench,
signoff run, core extracted). Allow a settling time of this order in your
system after a large change of light.

Model
-----

The model in ``model/distia_model.py`` writes Zt(f), the bandwidth, the
phase departure and the input noise spectrum of the whole front end from its
block parameters. The ``model`` bench simulates small decks of the blocks at
each corner, fits white and flicker noise to each block's spectrum, fills the
model and prints it beside the whole circuit's figures. You can use it in
system simulation with the parameters from the ``model`` bench's log at your
corner (``build/signoff/distia/spec/model/CORNER/command.log``).

.. list-table:: Model against transistors, model bench in the signoff run
   :header-rows: 1

   * - Figure
     - ss_cold
     - tt
     - ff_hot
   * - Input noise at 5 kHz, model against transistors (dB)
     - −0.12
     - −0.04
     - +0.24
   * - Zt at 5 kHz, model (transistors) (MΩ)
     - 115.5 (115.7)
     - 104.7 (104.9)
     - 99.7 (100.0)
   * - Bandwidth, model (transistors) (kHz)
     - 108 (109)
     - 118 (121)
     - 123 (128)
   * - Integrated noise, model (transistors) (pA)
     - 17.4 (16.4)
     - 19.9 (18.7)
     - 22.8 (21.4)
   * - Shares of the noise power at 5 kHz, Rd / sink / OTA (%)
     - 56 / 23 / 20
     - 53 / 24 / 21
     - 48 / 29 / 20

With Rd's length typed a decade short (the planted fault
``tests/faults/rd_short.patch``), Zt at tt falls to 7.7 MΩ and the zt_5k row
catches it.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area (µm²)
     - Source
   * - cgstage
     - 1,323
     - drawn, ``signoff run signoff/cgstage.toml``
   * - ota
     - 2,236
     - drawn, ``signoff run signoff/ota.toml``
   * - capfb
     - 39,085
     - drawn, ``signoff run signoff/capfb.toml``
   * - inbias
     - 68,100
     - estimated
   * - pseudores
     - 7,700
     - estimated
   * - bias_gm
     - 6,000
     - estimated
   * - settle and buffer
     - 130
     - estimated
   * - whole front end
     - about 124,500
     - drawn blocks plus estimates, before top-level routing

The undrawn blocks are estimated from their schematics. Their device and
resistor areas are multiplied by 2.5 and their capacitor areas by 1.6, the
ratios of drawn area to device area found in the first drawn blocks. inbias
is large because its two 30 pF filter capacitors (CSINK and CVRD) take
40,000 µm² of MIM between them. The whole front end is not placed or routed,
so its area carries the uncertainty of these estimates.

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

   Input stage, 1,323 µm².

.. figure:: layout_ota.png

   OTA, 2,236 µm².

.. figure:: layout_capfb.png

   Capacitor array, 39,085 µm², C1's four units at the centre.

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
   * - Recovery after a light step
     - ≤ 100 ms
     - 78 ms at ff_hot, 148 ms at tt, 168 ms at ss_cold
     - no detector starts the fast mode without SETTLE
   * - DC current into FB
     - ≤ 0.1 pA at ff_hot
     - 1.30 pA
     - the kit's gate tunnelling current
   * - Integrated input noise (stretch)
     - ≤ 15 pA
     - 17.4 pA at ss_cold (model)
     - flicker below 1 kHz

The attempts behind the rows with records are in ``doc/attempts``, and
``signoff/pending`` lists every unmet row and every part not built yet. The
second gain range, the chopped OTA and the saturation detector are not
built. The chopped OTA's decision run put 90 to 243 pA into FB, where the
decision allowed about 3.6 pA. The gain range's trial found no count of
switched units that meets both its Zt ratio and 1 % of THD at ss_cold.
