Design notes
============

Each note records a failure met while the first circuit was brought up, with
its cause and the fix. Every figure comes from the schematic with the kit's
models. Block decks are in ``benches/blocks`` and run with
``scripts/block_sim DECK CORNER``. Bench figures come from
``signoff run signoff/distia.toml`` unless a note says otherwise.

Operating point failed at ss and 0 °C
-------------------------------------

The whole circuit's operating point failed at ss_cold and, with some
pseudo-resistor sizes, at tt (``distia_op.sp``). ngspice then fell back to a
short transient and reported a state with D near 0.3 V and AO on VSS. The
input stage alone converged at the same corner (``inbias_op.sp``), and so did
the whole circuit with a linear 100 GΩ resistor in place of the
pseudo-resistor (a variant of ``distia_op.sp`` that was not kept).

The cause is the kit's ``cap_cmim`` subcircuit, which puts a 55 mΩ resistor
in series with its top plate. With 49 top plates on FB, the roundoff left on
FB's diagonal when their inner nodes are eliminated is near 2e-13 S, an
estimate from 49 units of 18 S at double precision. The pseudo-resistor's
conductance at ss_cold is below 1e-12 S (``pseudores_iv.sp``). Newton
iterations on FB did not converge.

FB now takes the bottom plates of every unit in ``capfb``, and the filter
capacitors on VBN, VBP, VCG, SINKG and VBNF (since removed) have their high-impedance node on
the bottom plate too. The benches also set gmin to 1e-15, because the default
1 pS per junction is comparable with the pseudo-resistor's conductance at
ss_cold. After both changes ``distia_op.sp`` converges at all eleven corners
and crossings that ``scripts/block_sim`` knows, with no light and with 10 nA.

Gain from VDD to OUT was 3.1
----------------------------

With all 48 C2 units returned to VDD, the ``ac`` bench read a gain of 3.1 from
VDD to OUT at tt (``signoff sim``). D follows VDD with a gain of 0.99, but the
LS follower passes only 0.92 of that to DL, so DL and FB follow VDD with 0.91
(``distia_op.sp`` at tt). AO then moved by 49 · 0.91 − 48 times the supply.
Four C2 units, placed symmetrically in the array, now return to VSS, which
leaves 44 units to cancel what reaches FB. The gain is 0.96 at tt, 0.77 at
ss_cold and 0.73 at ff_hot.

Phase departed 13° from its 1 kHz value
---------------------------------------

The back-to-back pseudo-resistor of 2u/2u devices was 23 GΩ at tt
(``pseudores_iv.sp``), which puts the high-pass pole near 27 Hz. The ``ac``
bench read 13.4° at 100 Hz against 1 kHz (``signoff sim``). Halving its width
gave 43 GΩ, a pole at 14.5 Hz (``capfb_stage.sp``) and 7.5° at tt.

The same element is 1.2 GΩ at ff and 70 °C and 1.2 TΩ at ss and 0 °C
(``pseudores_iv.sp``), so phase_flat reads 44° at ff_hot. It conducts by
subthreshold leakage and spreads about a thousand times over the corners. A
pseudo-resistor whose gate bias tracks leakage is the planned fix.

FB gate current is not femtoamps
--------------------------------

The plan budgeted 0.1 pA into FB at ff and 70 °C from a 25 µm² input device.
The kit's PSP models give a gate current of 9.9 pA/µm² for an NMOS at 0.6 V
gate to source at tt, and 56 pA/µm² at ff_hot (``gate_current.sp``). The
input pair was shrunk to 2u/0.5u, which gives 0.31 pA at tt and 1.13 pA at
ff_hot (``loop`` bench), so the project's ``fb_leakage`` row is still missed.
The pseudo-resistor carries this current, so AO sits above FB by the current
times the pseudo-resistor, 13 mV at tt and 150 mV at ss_cold
(``distia_op.sp``). A pseudo-resistor that is too narrow (0.3u/80u) cannot
carry it at all, and the OTA rails.

The small pair costs noise. Its input noise is 260 nV/√Hz at 5 kHz, mostly
flicker (``ota_open.sp`` at tt), which is 94 fA/√Hz at the input.

Loop bench read a wrong low-frequency gain at ss and 0 °C
---------------------------------------------------------

The loop bench first closed the OTA loop at DC with a 1 GH inductor. At 0.1 Hz
its 0.6 GΩ reactance loaded FB, whose impedance there is near 100 GΩ at
ss_cold, so the broken loop read a gain of 3 at 122° and the measurement
refused it. The inductor is now 1e15 H, and the bench reads 70.6° at ss_cold.

Bias core started by leakage with its start-up device open
----------------------------------------------------------

With the start-up device disconnected, the constant-gm core still started
within the start-up run at ss_cold (``bias_gm_nostart.sp``), because supply
coupling and leakage lifted VBN. A 2 pF capacitor on VBN to VSS and one on VBP
to VDD hold both lines during the ramp, so the faulted core stays off and the
planted fault is caught. The working core settles in 4.9 to 6.2 µs after a
1 µs ramp (``startup`` bench).

Pseudo-resistor spread a thousand times over the corners
--------------------------------------------------------

The back-to-back diode-connected pair conducted by subthreshold leakage at
zero V_SG, so it measured 43 GΩ at tt, 1.2 TΩ at ss_cold and 1.2 GΩ at ff_hot.
At ff_hot its pole with C1 sat near 500 Hz, and phase_flat read 44° and the
pulse row 29 MΩ. The element is now a stack of four balanced PMOS pairs. Each
gate sits one replica V_SG below a tap of a 2 MΩ rppd divider from AO to DLR,
a copy of DL made by a second follower in cgstage, so every section sees a
quarter of the swing and its conductance follows the replica current, which
the core sets. ``pseudores_iv.sp`` gives 44, 43 and 24 GΩ (tt, ss_cold,
ff_hot), so R times C1 stays between 11 and 24 ms.

The first stack used 0.15 µm stack devices under wide replicas of a different
length, and it spread ten times (3.3 to 32 GΩ). Stack and replica now use the
same 0.3u/4u unit, three in series for a stack device and a hundred in parallel
for a replica. Long 1u/32u stack devices were tried on the way and failed
because their gate current, about 2 pA at ff_hot, both loaded FB and shunted
the stack, which then stayed near 6 GΩ at every replica current.

OTA loop lost its margin when C1 doubled
----------------------------------------

With C1 at two units the OTA drives twice the load, and the loop bench gave
60.8°, 59.2° and 60.8° (tt, ss_cold, ff_hot). The Miller capacitor grew from
11 to 14 µm a side, which gives 71.7°, 70.8° and 70.7° in the signoff run
with cgstage, ota and capfb extracted.

Two-stage servo failed in the whole circuit
-------------------------------------------

A servo with an integrating 20 pF node behind an NMOS follower put Rd's servo
near 0.3 Hz and cut the 1 kHz noise to 287 fA/√Hz at tt. In the whole circuit
with the new pseudo-resistor its operating point at ss_cold left the servo at
its rail (VRD at 0.92 V, D at 0.31 V, ``distia_op.sp``), and the follower
passed VDD to VRD with only its body-effect gain, so the gain from VDD reached
2.46 at tt. The one-stage servo is back, with the larger bias core, reference
and sink filter that the same work brought (``doc/attempts/noise_1k-2.txt``).

VRD under its headroom row after Rd doubled
-------------------------------------------

Rd and its replica went to 0.34u/51u, twice the area at the same W/L, and VRD
at ff_hot with 1.08 V fell to 97.8 mV (``rd`` bench), under the 100 mV row,
because the longer device has a lower threshold. Both now are 0.36u/51u, and
VRD there is 127 mV.

Recovery stays over 100 ms
--------------------------

The linear stack carries at most about 15 pA, so after power-up or a 10 nA
light step FB crawls to DL. At tt the light step settles in about 200 ms and
power-up leaves the OTA railed for the whole 200 ms run. Eight pairs and a
reset of C1 released 0.7 ms after the core starts were tried, and the power-up
stayed railed because DL keeps moving for tens of milliseconds behind the bias
filters. The three attempts are in ``doc/attempts/recovery-1.txt`` to ``-3.txt``.

Operating point failed at ss_cold with the extracted OTA
--------------------------------------------------------

With cgstage, ota and capfb taken from their extracted layouts, the first
signoff run lost the operating point at ss_cold. ngspice fell back to a short
transient, which left AO at 3 mV and DL at 0.25 V, and every row at ss_cold
read nonsense (Zt of 5e-5 MΩ). The schematic had converged there only by
source stepping. A copy of the top level with a linear 40 GΩ resistor in place
of the pseudo-resistor converged, and a DC sweep of VDD from 0 V reached the
right point in every case, so the circuit has one operating point and the
failure was Newton's. Nodesets from the schematic's solution helped in some
runs and not in others. Raising the iterations a step in gmin and source
stepping from 50 to 500 (``itl2=500``) made the ac bench converge at all three
corners and in all eight mismatch samples a corner, and every whole-circuit
bench now sets it.

Start-up run stopped at ss_cold
-------------------------------

The start-up bench's 1 µs ramp run had its step held under 5 ns and took 15
minutes. With the limit at 1 µs the run stopped at ss_cold with a time step
too small near 3 µs, where the core starts. A 100 ns limit gives 7.06 µs at
ss_cold in 22 s, against 7.07 µs with 5 ns.

Model read the bandwidth at less than half
------------------------------------------

The model's first OTA parameters came from the OTA alone with 0.5 pF, which
gives a DC gain of 7,200 and a unity-gain frequency of 5.2 MHz at tt. Fed
with those, the model put the OTA loop's pole near 100 kHz and the bandwidth
near 90 kHz, against 228 kHz on the transistors. In the circuit the
pseudo-resistor's 2 MΩ tap divider from AO to DLR loads the OTA, so its DC
gain there is about 900, and the product of gain and frequency on its
−20 dB/decade slope is 16 MHz, three times the unity-gain frequency, because
a second pole near 1.3 MHz pulls the unity crossing in. The OTA's model deck
now carries C1, the divider and the buffer, takes GBW as the largest
|A(f)|·f and the second pole from the phase at the loop's crossover, and the
model read 201 kHz at tt. With the input-stage deck later wired to its next
stages it reads 197 kHz against 228 kHz on the transistors (signoff run).
The same divider costs loop gain: the stage from DL to AO gives 47.0 against
the ratio's 50 at tt (a copy of the model's whole-circuit deck that printed
V(AO)/V(DL)).

Loop margin fell to 55° at a ratio of 25
----------------------------------------

With C1 at four units and a ratio of 25, the OTA loop kept 55.4° at tt with
the old 14 µm Miller capacitor (loop bench, schematic), because β doubled and
C1 doubled the load. CC at 17 µm gave 62.8° and at 20 µm 68.9°. CC is now
20 µm a side (0.6 pF).

Input noise at 1 kHz over its row at ff_hot after I_B halved
-------------------------------------------------------------

With I_B at 45 nA and Rd at 0.2u/51u the noise at 1 kHz was 264 fA/√Hz at
ff_hot (noise bench, schematic). Rd's flicker led the devices, then the OTA
pair, the sink and the LS sink's gate filter MFK. Rd at 0.3u/76u (same W/L,
2.2 times the area) and MFK at 60 µm took it to 246 fA/√Hz. Rd at
0.36u/92u with a wider servo tail made it worse (256 fA/√Hz) and put VRD at
117 mV at ff_hot and 1.08 V, so it was dropped. The sinks at 0.3u/180u gave
242 fA/√Hz.

The LS sinks' gate filter made noise and a slow tail
----------------------------------------------------

MFK and CFK filtered VBN into the LS and DLR sinks. MFK carried only the
sinks' gate current, so VBNF settled 38 mV below VBN and approached it over
tens of milliseconds after any disturbance, and DL followed. MFK's own noise
was 8 % of the power at 1 kHz at ff_hot. Without the filter the noise at
1 kHz fell from 242 to 238 fA/√Hz at ff_hot (noise bench, schematic), so the
sinks now take VBN directly and cgstage lost MFK, CFK and 3,400 µm².

Transients stopped with a timestep too small
--------------------------------------------

With the fast mode in the circuit, transients stopped with a time step too
small at the bias core's degeneration node, first where a timing capacitor
ramped slowly through an inverter's threshold, then a few microseconds after
the supply ramp. A tighter abstol, a larger itl4, trap integration and an
ideal resistor in place of the degeneration rppd did not help, while a
0.1 µs step limit did. The power-up benches now give the supply points every
microsecond up to 60 µs, which cuts the step while the core starts.

Operating point lost at ss_cold with the fast mode logic
--------------------------------------------------------

Every stepping method of the operating point failed at ss_cold once the
settle cell was in the circuit, and ngspice fell back to a 10 µs transient
that left VCG at 45 mV and every row at ss_cold wrong. Two causes were found
by removing parts of the cell from a copy of the ac bench's deck. A hold node
discharged only by a nanoamp sink from VBN floats while source stepping has
the supply low, and an ideal 100 GΩ from it to VSS let the operating point
converge. And FAST and BYPASS driven by 4 µm long inverters failed where
0.13 µm inverters converged. The detector and its hold timer were therefore
taken out, FAST and BYPASS are plain minimum-length inverters of SETTLE, and
the settle and recovery benches refuse an operating point whose FB sits more
than 50 mV from DL.

Settle and recovery read a failed operating point as the final level
-------------------------------------------------------------------

The first settle bench took OUT's final level from an operating point that
ran with abstol at 1e-14. Every stepping method failed, ngspice fell back to
a short transient, and the bench read 14 mV at ss_cold as OUT's final level.
The operating points now run with the default abstol, which the transients
tighten afterwards, and both benches stop with an error when FB sits more
than 50 mV from DL, which a railed fallback shows.

A second operating point failed where the first converged
---------------------------------------------------------

The loop bench at ss_cold solved its first operating point, and the ac
analysis after it then failed every stepping method, although an ac analysis
run first converged. The loop bench now resets the circuit before each
analysis and applies its changes again. The whole-circuit benches also allow
500 iterations for the first operating point (itl1), which let a copy of the
failing deck converge.

Fast mode switches that left nodes floating
-------------------------------------------

The first boost switches sat between the boost sinks and VSS, so an open
switch left the node between them held only by leakage, and the feed that
returned the boost current to DL needed its own mirror. The switches now sit
on the drain side, where an open switch leaves the sink's drain at VSS, and
the last replica hangs from DLR, so the boost current never loads DL.

Bypass levels that stepped OUT at release
-----------------------------------------

The first bypass shorted each of the four filter diodes of inbias to its
source. MSR was then diode connected, so SINKG and SINKRG sat where they sit
in operation, but SINKR, VCGR and VCG sat about 130 mV lower. When SETTLE
fell they returned through diodes that carry femtoamps, D and DL moved, and
the capacitive gain passed the move to AO. OUT stepped 80 mV at tt within
50 µs of the release and had not settled 98 ms after it at ss_cold (settle
bench, extracted core). The stack's channel charge had been suspected first.
Two switches now tie SINKG to SINKRG and VCG to VCGRG, the levels that the
matched filter diodes give them in operation, and the replica branch keeps
its own levels. The step fell to 3.6 mV and the settling to 24 ms at tt
(settle bench in the signoff run, extracted core).

At ss_cold SINKG still sits 4 mV below SINKRG in operation, because the two
filter diodes' drops do not match to the millivolt at femtoamps. After the
release SINKG returns over about 40 ms, I_B moves by about 2 %, and D by
3 mV, which keeps OUT outside 5 mV for about 74 ms. The servo's tail also
slewed its 30 pF too slowly for a 2 ms SETTLE at ss_cold (7.6 nA), so SETTLE
adds about 1 µA, the core current, to the tail.

Rd's replica sink MRS now takes its gate from SINKG, so the servo follows
SINKG's return and D stays still in the dark, and the bypass ends with
SETTLE while the fast mode lasts a delay of 4 to 8 ms longer, so that D's
last moves reach AO at a gain near 1 (see "Settling under light needs a
longer SETTLE").

The operating point at ss_cold converges by chance
-------------------------------------------------

The sixth recovery attempt put a saturation detector with a clamped hold
timer in the circuit (doc/attempts/recovery-6.txt). In scratch decks with the
schematic core it tripped within 4 µs of a light step and OUT settled in
22 ms at tt. In the signoff sims the operating point then failed at ss_cold
and ff_hot. A copy of the ss_cold recovery deck showed why. The first
iteration and both gmin stepping methods fail for the design as it stands
too, and only source stepping finds the operating point. Removing the
detector again but keeping the settle cell's NAND in place of its inverter
was enough to make source stepping fail. Nodesets on the eleven main nodes
let source stepping finish, and nodesets on every node let the first
iteration converge. Any change to the circuit can therefore move an
operating point at ss_cold to the fallback transient, which in the power-up
benches starts from their supply's value at 0 s, that is 0 V. A detector
needs a sturdier operating point first, for example nodesets that each bench
takes from a converged solution at its corner.

The hold's end also stopped the transient with timestep too small at the
bias core's degeneration node, although nothing in the core moved. Tighter
truncation error control (trtol=1) or first-order integration let it pass.
A detector sink at a quarter of the replica's current did not trip at ff_hot,
because M6 keeps about 40 % of its current while M7 sits in triode, and at
half the current the pulse row may have tripped it at ss_cold.

The chopped OTA fails its decision run
-------------------------------------

The trial deck ``benches/blocks/chopper_trial.sp`` copies the OTA's devices
and adds a chopper of minimum transmission gates at the pair's gates and one
between the pair's drains and the mirror, clocked at 500 kHz with two phases
that never overlap. ``scripts/chopper_trial`` runs it on the whole circuit
(schematic netlists) at ff_hot and ss_cold on mismatch samples 1 to 8. Each
run chops for 40 periods and then averages the current into FB and reads
OUT's peak-to-peak over the next 20.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current into FB, pA
     - Ripple at OUT, mVpp
   * - ff_hot
     - −181 to −243
     - 96 to 584
   * - ss_cold
     - −90 to −100
     - 74 to 253

The gates of the pair are a switched capacitor between FB and DL, so about
0.2 to 0.5 fC leaves FB every period. Keeping AO − FB within ±50 mV allows at
most 50 mV over R_pr, about 3.6 pA, and the stack carries at most about 15 pA
before AO rails. The ripple is the pair's offset chopped into a square wave,
25 times larger at AO and hardly filtered at 500 kHz. It also holds a drift
of about 8 mV over the 20 periods, which the current into FB drives through
C1. Both figures miss the decision's bounds (±50 mV, 5 mVpp) by more than ten
times at both corners, so the chopped OTA is not built. At tt without
mismatch the same deck reads −208 pA and 17 mVpp.

Power-down current through the OTA and the follower
---------------------------------------------------

The first power-down pulled AO to VSS but left STAGE1 alone. With the tail
off, the input pair's leakage pulled STAGE1 to 0.69 V at ff_hot, M6 turned on
and pushed 9.8 µA into the switch that held AO (operating point with PD high,
schematic). A PMOS now holds STAGE1 at VDD in power-down. The follower's
10 µm then leaked 62 nA from VDD into OUT's switch, and a PMOS in its drain
cut that to 4 nA (same operating point, each block's supply read apart). What
remains at ff_hot, 71 nA there and 70.7 nA in the power-down bench of the
signoff run with the core extracted, is the subthreshold leakage of the
minimum-length logic and switches and of the bias core's wide devices.

The filter nodes SINKG and VCG are discharged by minimum NMOS switches,
because a switch's leakage at ff_hot (about 0.2 nA) is small against the
sink's own gate current (about 1.3 nA), both read from single devices at
ff_hot in a scratch deck. SINKRG and VCGRG carry two and four
of the same switches, in the ratio of their filter diodes, so that the
leakage adds the same drop on both sides.

Wake-up needs SETTLE for longer than power-up
---------------------------------------------

With SETTLE held 2 ms after PD fell, as at power-up, OUT took 62 ms at tt to
come within 5 mV (power-down bench in signoff sim, core extracted). A scratch
copy with more nodes saved (schematic) showed AO still 140 mV above FB when
SETTLE fell. In
power-down FB drifts down through the stack while AO sits at VSS, and after
the wake-up the OTA rails until the fast mode has moved FB back. At power-up
FB instead rises with VDD through the 88 C2 units on VDD. Holding SETTLE 5 ms
after PD falls brings AO − FB at the release under 3 mV (scratch copy) and
the wake to 27.9 ms at tt (signoff run, core extracted). At ss_cold the wake
stays near 98 ms, for the same reason as settle_ms
(doc/attempts/wake_ms-*.txt).

With the two-phase release the fast mode lasts the delay longer than SETTLE,
and the wake no longer needs the longer hold. Scratch copies of the
power-down bench (core extracted) read 21.6 ms at tt and 7.7 ms at ss_cold
with SETTLE held 2 ms after PD falls, 24.7 and 7.7 ms with 5 ms, and 24.7 and
7.7 ms with 10 ms. The datasheet asks for 10 ms at wake-up, as at power-up,
so that one hold serves both and the wake under light gets the margin that
the power-up under light needs. The wake under light is not run.

The second gain range is bound by THD and by the ratio
-----------------------------------------------------

The trial deck ``benches/blocks/gain_range_trial.sp`` replaces capfb by a
lumped copy in which some of the 88 C2 units on VDD hang from a node that a
PMOS ties to VDD in the high range and a transmission gate ties to AO in the
low range. ``scripts/gain_range_trial`` runs it at 1.08 V (schematic
netlists) and reads Zt at 5 kHz, its ratio to the high range at the same
corner, and the THD of the swing bench's sine, which comes out at 325 to
344 mVpp here.

.. list-table::
   :header-rows: 1

   * - Units moved
     - Zt ratio
     - THD at tt (%)
     - THD at ss_cold (%)
     - THD at ff_hot (%)
   * - 4
     - 0.506 to 0.509
     - 0.69
     - 0.93
     - 0.51
   * - 5
     - 0.451 to 0.453
     - 0.79
     - 1.07
     - 0.58
   * - 6
     - 0.406 to 0.408
     - 0.90
     - 1.22
     - 0.65
   * - 8
     - 0.339 to 0.341
     - 1.12
     - 1.52
     - 0.80
   * - 12
     - 0.255 to 0.257
     - 1.60
     - 2.15
     - 1.13

D swings 2 to 4 times further for the same OUT in the low range, and Rd's
resistance follows its drop, so THD rises as units move. At ss_cold, where
the high range's THD is already the largest (0.39 %), four units are the
only count under 1 %, and they leave the ratio just above its bound of one
half. Five units pass only if THD falls below 1 % between the bench's
330 mVpp and the row's 300 mVpp, which was not run, and cannot sit
point-symmetric about C1. The low range as
specified therefore needs a more linear Rd, or less swing at D, before it is
built. The bandwidth (119 to 133 kHz) and the gain from VDD (at most 1.11)
hold with room.

The operating point converges from a supply sweep
-------------------------------------------------

Every low range run of the trial at ss_cold first lost its operating point to
the transient fallback, with nodesets on the eleven main nodes too. A DC
sweep of VDD from 0.4 V to 1.08 V in 10 mV steps, each point starting from
the last, ends on the right operating point, and ``wrnodev`` writes every
node's voltage there. With those voltages as nodesets, the operating point
converged in its first iteration in every run. ``benches/blocks/gain_range_warm.sp``
does the sweep and ``scripts/gain_range_trial`` passes its voltages in. The
signoff benches still take their operating points from a cold start.

Transients that started from a failed operating point
-----------------------------------------------------

The recovery bench ran its light step from an operating point computed with
abstol at 1e-14, set earlier for the power-up. At ss_cold that operating
point fell back to a 10 µs transient from 0 V, and the bench read 171 ms for
a step that started from a circuit still powering up (signoff run, core
extracted). The light step now runs with the default abstol, the operating
point converges, and the figure is 167 ms. A scratch copy (schematic) read
the same light_ms with either abstol at tt and ss_cold. The first
power-down bench had the same fault in its only transient. It now powers up
from 0 V with uic, as the settle bench does.

Operating points from a warm start
----------------------------------

Every whole-circuit operating point fails its first Newton iteration, and the
benches then stepped gmin and, where that failed too, the sources. A copy of
the ac bench's operating point at ss_cold on the nominal case and the 8
mismatch samples (core extracted) took 18 to 33 s each that way, and sample 3
fell back to a transient operating point (FB 368 mV above DL, Zt read
2.4e-4 MΩ). The ac bench itself did not notice, because it did not check FB.
Other ways, each on the same 9 cases and on the 18 of tt and ff_hot, before
the release delay was in the circuit:

- ``gminsteps=0`` (Newton, then source stepping): all 27 converged, 2 to 5 s
  each at ss_cold and under 2 s at tt and ff_hot.
- ``noopiter gminsteps=0`` (straight to source stepping): sample 3 fell back.
- ``srcsteps=50`` (fixed steps): 8 of 9 fell back at ss_cold.
- ``rshunt=1e15``: converged with gmin stepping, but fell back in sample 7
  once gmin stepping was skipped, and it loads every node.

Each of these converges by chance. Moving Rd's replica sink to SINKG made the
start-up bench at ss_cold fall back with either ladder, and once the release
delay was in the circuit the signoff run fell back at ss_cold in the ac,
noise, loop, start-up and model benches with ``gminsteps=0``, and a swap of
the settle cell showed that the older cell failed as often. A supply sweep
shows why a cold operating point is hard at ss_cold: AO jumps from 3 mV to
129 mV between 0.485 and 0.495 V of supply, where the OTA turns on.

Every whole-circuit bench now starts warm. Before its analyses,
``benches/warm_start.py`` runs the bench's own netlist in an ngspice of its
own, sweeping VDD up from 0 V, each point from the last, and writes the deck
again with every node's voltage at the top as a nodeset. The bench's ngspice
then sources that deck, whose second pass runs the analyses, and each
operating point converges in its first Newton iteration. The loop bench seeds
a second time with SETTLE high for its analyses in the fast mode, because
nodesets taken with SETTLE low sent that operating point to NaN.

The sweep itself loses points. Below half a volt of supply the photodiode's
dark current drives IN far below VSS, and a point at 0.21 V fell back to a
transient whose timestep collapsed, an ngspice error that voids a run. The
seed therefore runs without the dark current, a point that fails steps gmin
before the sources, and one that still fails is given a 2 ns transient
(``optran``). Which step size passes the OTA's turn-on still varies from
case to case: the loop bench at ss_cold lost a point in 20 mV steps where
10 mV passed, and the Rd fault the other way round. So the script tries
steps of 10, 20, 5, 15 and 7 mV in turn until one sweep reaches the top with
every node finite, and keeps each sweep's log in the run folder
(``warm_seed_*.log``). Running the seed apart keeps its lost points out of
the bench's log. The nodesets only seed the second pass, so none of this
changes a figure, and an operating point that does not converge from them
still falls back visibly and is refused.

The ac bench at ss_cold with its 8 samples took 7 min 52 s of CPU with gmin
stepping first and one fallback, and 2 min 1 s with ``gminsteps=0`` and
none, before the delay (``signoff sim``, core extracted). The whole signoff
run of ``signoff/distia.toml`` took 13 min of wall time and 68 min of CPU
with ``gminsteps=0`` from a cold start, and lost its ss_cold figures in six
benches. With the warm start it took 7 min 3 s and 40 min of CPU, and no
operating point fell back.

The post script of every whole-circuit bench reads the run's log and stops on
'Transient op started' outside the sweeps, and the ac, noise, settle,
power-down and recovery benches also stop when FB sits more than 50 mV from
DL. With SETTLE high a fallback left FB only 5 mV from DL, so only the log
shows it. ``make op_mismatch`` runs the ac bench on the 8 samples at ss_cold
and prints FB − DL and the convergence of each (``doc/long_runs.rst``).

The release delay leaked in power-down
--------------------------------------

The first cut of the delay held FAST high in power-down, as a reset. The
power-down current at ff_hot then rose from 70.7 to 164 nA (power-down bench,
core extracted). An operating point with PD high showed 74 nA through the
stack's last boost switch and its 10 µm sink, whose gate sits at VSS but whose
2 µm length leaks, and 15 nA of gate current into the done inverter's 10 µm
NMOS, held at VDD. FAST is now the NOR of the delay's NAND and PD, so it is
low in power-down, and the done inverter's pull-down is 0.15u/4u. A
minimum-length pull-down lowered the inverter's threshold enough to stop the
power-down bench at ff_hot at the trip, and its 0.6 µm² of gate adds about
4 nA. The power-down current at ff_hot is 83.9 nA (signoff run). The hold PMOS and the reset switch's
keeper still take their gate from the NAND itself, because a FAST gated low
by PD would have turned both on against the reset switch.

Settling under light needs a longer SETTLE
------------------------------------------

With Rd's replica sink on SINKG the servo follows the sink's drift, so in
the dark D stays within 1.5 mV of its level while SINKG returns 14 mV after
the bypass ends, and settle_ms at ss_cold fell from 75 to 7.7 ms with the
two-phase release. Under 10 nA of light the cancellation covers only I_B, not
the light's share of Rd's drop, and D moved 12 mV over the 20 ms after a
2 ms SETTLE at ss_cold. With the release delay of 7.7 ms the settle bench
under light then read 67.8 ms at ss_cold (attempt 1). Two ways met the row in
scratch copies of the signoff sim deck at ss_cold (core extracted):

- a timing stack of 13 devices instead of 8, a 13.6 ms delay: 44.4 ms
  (attempt 2);
- SETTLE held 10 ms after VDD is in range instead of 2 ms, the delay
  unchanged: 44.6 ms (attempt 3).

A longer SETTLE was kept, because a longer delay lengthens the settling at
every corner and in the dark too, while the hold only moves the release
later after power-up. The SINKG offset itself was not removed. In the bypass
SINKG and SINKRG sit 4.6 and 2.3 mV below their levels in operation, because
both are charged through the femtoamp filter diodes, and the tie switches do
not change that.

THD over 1 % at ss with bcs passives under light
------------------------------------------------

At ss MOS with bcs passives, 1.08 V and 70 °C, 10 nA of DC light put THD at
OUT at 1.86 % for 310 mVpp, while the ss_cold corner met its row at 0.36 %
(bench ``swing_bcs``, ``signoff sim`` with the core extracted). The lower
rppd raises the bias currents, which lowers DL, AO and OUT and adds to the
follower's V_GS, and the light's drop across Rd comes on top. OUT sat at
0.253 V, so the bottom of the swing reached 0.1 V, where the buffer's
2u/4u sink, biased from VBN, had left saturation (V_DS,sat 0.216 V,
operating point of a scratch copy of the swing deck, schematic). AO itself
stayed near 0.4 % in that scratch run.

The follower is now 20u/2u instead of 10u/4u. With W/L 10 in the same gate
area it works in weak inversion and its V_GS is about 65 mV smaller, so OUT
sits higher by that much and the swing stays above the sink's saturation.
These scratch runs of the swing deck at 10 nA, ``scripts/block_sim`` at
``ss_bcs_hot``, schematic, chose the size:

.. list-table::
   :header-rows: 1

   * - Follower
     - OUT quiescent (V)
     - THD at OUT (%)
   * - 10u/4u
     - 0.261
     - 1.62
   * - 20u/2u
     - 0.328
     - 0.20
   * - 20u/4u
     - 0.314
     - 0.31
   * - 40u/2u
     - 0.370
     - 0.29
   * - 10u/2u
     - 0.282
     - 0.83

A sink of lower current density on a bias branch of its own gave 1.05 %
alone, and 0.26 % with the 40u/2u follower, so the new branch was not
needed. With the 20u/2u follower, ``swing_bcs`` reads 0.33 % at 0 °C and
0.21 % at 70 °C (signoff run, core extracted). A scratch copy of the bench
with the light as a parameter read at most 0.36 % with 0, 1.6 and 5 nA, and
a second copy with wcs passives read at most 0.65 % at ff, 1.08 V, 0 and
70 °C, dark and under 10 nA (``signoff sim``, core extracted). The old follower's compression at the bottom of the
swing had partly cancelled AO's own distortion, so THD at the three
sign-off corners rose from between 0.25 and 0.36 % to between 0.35 and
0.44 % (signoff run).
For the same reason ``make swing_max`` at ff_hot and 1.08 V (schematic) now
holds 402 mVpp and passes 1 % at 480 mVpp, where it held 480 mVpp at 0.73 %
before. A scratch copy of its deck that also keeps AO read 0.97 % at AO for
475 mVpp at OUT, so the old margin came from the cancellation. Alone, the wider follower leaks 0.30 µA at ff_hot with no gate
voltage, and the PMOS in its drain keeps the power-down current at 83.9 nA.

Bench slips met on the way
--------------------------

- The power-down bench first printed its averages under the rows' own names
  before scaling them, so signoff read a raw negative current beside the
  scaled one. The averages now have names of their own.
- In ngspice a ``>`` inside ``let`` is an output redirection, not a
  comparison, so a 0 or 1 figure written with it printed half the supply.
  Use ``gt``.
- The chopper trial's clocks started with every switch open, so the pair's
  gates floated in the operating point. Phase ck now starts closed. A node
  named ``inn`` inside the OTA copy was the port ``INN``, because ngspice
  ignores case, and the sense source across them was a short.
- Runs of one deck that differ only by a ``.param`` shared one folder under
  ``build/blocks``. ``scripts/block_sim`` now takes ``TAG`` for a folder of
  its own.

Layout traps met
----------------

* KLayout exits 0 after ``raise SystemExit("text")``, so a failed check in a
  layout script left an old GDS in place. The scripts exit with 1.
* A single kit ``via_stack`` leaves inner Metal2 to Metal4 pads of 0.058 µm²,
  under the 0.144 µm² minimum area. The OTA and input stage scripts draw a
  larger pad on each inner layer.
* On a 0.15 µm device the PCell's Metal1 stripes sit inside the contact
  squares, so stripe extensions drawn from the Activ's top edge missed them
  and left MFK open in LVS. They now start from the Activ's bottom edge.
* A full-length well-tie strip on Rd put 15.4 fF on D. Three short ties bring
  D's wiring to 11.8 fF.
* With Rd typed a decade short for the planted fault, its source stripe
  landed over the follower pair, and extraction found VDD shorted to D. The
  fault's patch also brings the source east of the D row before it turns
  down, and the product script is unchanged.
* Runs of ``signoff sim`` for the same bench at different corners share one
  run folder, which each run empties first, so they must not run together.

Build and simulator traps met
-----------------------------

* A ``.param`` default in a deck overrides the value that ``scripts/block_sim``
  writes ahead of it, so decks that take a parameter carry no default.
* A PWL supply with no DC value gives a 0 V operating point. Supplies carry
  both.
* Vectors made with ``let`` do not survive a new plot, so the start-up bench
  keeps its figures in ``set`` variables.
* Each ngspice ``noise`` analysis makes two plots, the spectrum and its
  integral, so a deck's second and third spectra are ``noise3`` and
  ``noise5``. The model's bias deck first wrote the VRD spectrum under the
  VCG name.
* ngspice 45 has no ``meas`` on a noise plot. The noise bench writes its
  spectrum with ``wrdata``, and ``benches/post.py`` reads it.
* The capacitor array's script first wrote its schematic while its standard
  output was redirected into the same file, which overwrote the first line.
  The Makefile now passes the path.
* The block decks first included xschem's netlists by several relative paths,
  some wrapped in a ``.subckt`` of their own, and two of them stopped working
  once the netlists moved. The Makefile now writes each cell with its
  ``.subckt`` line enabled to ``build/cells``, and every block deck includes
  it from there.
