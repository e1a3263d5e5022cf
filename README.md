# distia

distia is a low-noise photocurrent front end for the optical channel of a
wearable PPG chip. You place it next to an on-chip photodiode, and it turns
the photodiode's nanoamp current into a voltage with at least 50 MΩ of
transimpedance and at most 250 fA/√Hz of input noise at 5 kHz. It is built in
IHP SG13G2 with sg13_lv MOS devices, runs from 1.08 to 1.32 V over 0 to 70 °C,
and has no trim.

The signal path is an improved capacitive-feedback TIA. The photocurrent
enters the source of a common-gate device M1, whose drain load Rd is a
long-channel PMOS in triode, biased by a 45 nA sink. An NMOS follower LS
shifts the drain voltage down to the OTA's input, and a Miller OTA with C1
and C2 around it multiplies it by 1 + C2/C1 = 25. A linear PMOS
pseudo-resistor across C1 sets the OTA's DC point, and an NMOS follower
drives OUT. A SETTLE input puts the pseudo-resistor and the bias filters into
a fast mode after power-up, and a PD input powers the block down between
measurements.

```
 VDD ──┬─────────────────────────────────────────┬────────────┐
       Rd (PMOS, gate VRD from the servo)         C2, 88 units  C2, 8 units to VSS
       │                                          │
       D ── LS ── DL ──(+)                        FB ──┬── C1, 4 units ──┐
       │               OTA ─────────── (−)             └─ pseudo-R ──────┤
 VCG ─ M1                └─────────────────────────────────────────── AO ─┴─ buffer ── OUT
       │
 IN ───┤  photodiode cathode, anode on VSS
       sink I_B = 45 nA, gate filtered
 VSS ──┘
```

The front end inverts. OUT falls as light rises, so Zt is −ΔV(OUT)/ΔI_ph and
the phase is read from −V(OUT)/I_ph.

## Ports

| Port | Use |
|---|---|
| VDD | supply, 1.08 to 1.32 V |
| VSS | ground and substrate, photodiode anode |
| IN | photodiode cathode, 0 to 10 nA of DC light besides the dark current |
| OUT | output into up to 2 pF, quiescent level 0.54 V at typical (idle bench, signoff run) |
| SETTLE | CMOS input on VDD, active high, no internal pull. Hold it high for 10 ms after VDD is within range, and low in operation |
| PD | CMOS input on VDD, active high, no internal pull. High powers the block down. To wake it, take SETTLE high, then PD low, and take SETTLE low 10 ms after PD |

While SETTLE is high the pseudo-resistor's replica currents rise, so that it
falls from 14 to 23 GΩ to 43 to 108 MΩ over the corners
(`benches/blocks/pseudores_iv.sp`, schematic). The four filter diodes of the
sink and gate bias are bypassed, and the servo that sets Rd's gate gets
about 1 µA more tail current. No switch
touches FB or shorts C1, and the OTA loop keeps at least 78.0° of margin in
this mode (row `stability_settle`). The release has two phases. SETTLE's fall
ends the bypass of the bias filters at once, and an on-chip delay holds the
pseudo-resistor's fast mode 4.1 to 7.7 ms longer, while the sink's gate and
Rd's servo settle and the low stack still follows them. A Schmitt trigger on
a 10 pF capacitor, charged by 1.1 to 1.9 nA from the bias, ends the delay, and
the delay is reset while SETTLE or PD is high, so a short SETTLE still gives
the whole delay. Nothing starts the fast mode without SETTLE yet, so after a
large light step OUT recovers through the pseudo-resistor alone (see the
recovery rows below).

While PD is high every bias current stops. VBP and VRD go to VDD, VBN to
VSS, the filter nodes of the sink and the gate bias are discharged, the
divider of the pseudo-resistor opens, and AO, OUT and the OTA's first stage
are pulled to their rails, and FAST is held low. The block then draws
83.9 nA at ff_hot and 4.9 nA at tt, and OUT sits within 0.02 mV of VSS
(power-down bench, signoff run, core extracted). After PD falls the bias core
starts again by itself. SETTLE must be high while PD falls and stay high
10 ms after it, as at power-up, because in power-down FB drifts while AO sits
at VSS.

## Cells

| Cell | Content | Drawn area (µm²) |
|---|---|---|
| `bias_gm` | constant-gm core with an rppd resistor, 1 µA a branch, its start-up, and the switches that hold VBP at VDD and VBN at VSS in power-down | not drawn |
| `inbias` | the 45 nA sink at IN, the gate bias VCG, the servo that ties Rd's DC resistance to an rppd reference with its replica sink on the sink's own gate, the filter bypass and tail boost of the fast mode, and the power-down switches that pull VRD to VDD and discharge the filter nodes | not drawn |
| `cgstage` | M1, Rd (0.3u/76u) and the LS follower with its sink, and a second follower that gives DLR, a copy of DL | 1,323 |
| `ota` | two-stage Miller OTA with an NMOS input pair and a 0.6 pF Miller capacitor | 2,236 |
| `capfb` | C1 (4 units) at the centre of a 12 x 12 array of cap_cmim, 96 C2 units around it and a ring of 44 dummies | 39,085 |
| `pseudores` | four balanced PMOS pairs in series, each gate held a replica's V_SG below a tap of a divider from AO to DLR, with a switched boost sink on each replica and a gate that opens the divider in power-down | not drawn |
| `settle` | the SETTLE and PD inputs, the BYPASS signal that ends with SETTLE, the release delay that holds FAST 4 to 8 ms longer, the ON and OFF signals of power-down, and the pull-up that holds the OTA's first stage at VDD in power-down | not drawn |
| `buffer` | NMOS source follower and its sink, with the switches that pull AO and OUT to VSS and open the follower's drain in power-down | not drawn |

Each cell is an xschem schematic in `xschem/`. The top level
`netlist/distia.spice` wires them and carries estimated wire loads on the
nets between blocks. The schematics of `capfb` and `pseudores` are typed out
by `xschem/capfb.py` and `xschem/pseudores.py`. The drawn cells are made by
one KLayout script each in `layout/` (`make layout`), and `doc/` holds a
picture of each. The areas are those that `signoff run` prints for the three
block configurations.

## Results

The figures come from `signoff run signoff/distia.toml` at the three sign-off
corners, with cgstage, ota and capfb from their extracted layouts and the
other cells from their schematics. The "model" columns are the equation model
of `model/distia_model.py`, filled by the `model` bench of the same run from
block decks at each corner. Missed rows are marked. `doc/datasheet.rst` gives
the figures with the plots, and `doc/budget.rst` the candidates that chose
the sizes.

| Row | Limit | tt | tt model | ss_cold | ss_cold model | ff_hot | ff_hot model |
|---|---|---|---|---|---|---|---|
| Zt at 5 kHz (MΩ) | ≥ 50 | 104.9 | 104.7 | 115.7 | 115.5 | 100.0 | 99.7 |
| bandwidth (kHz) | ≥ 50 | 121 | 118 | 109 | 108 | 128 | 123 |
| phase departure, 100 Hz to 5 kHz (°) | ≤ 10 | 4.0 | 4.2 | 3.8 | 3.9 | 6.7 | 7.0 |
| input noise at 5 kHz (fA/√Hz) | ≤ 250 | 118 | 117 | 107 | 105 | 131 | 135 |
| swing at 1.08 V (mVpp) | ≥ 300 | 321 |  | 322 |  | 321 |  |
| THD at 1.08 V (%) | ≤ 1 | 0.35 |  | 0.44 |  | 0.35 |  |
| pulse Zt (MΩ) | ≥ 50 | 116.8 |  | 138.7 |  | 105.4 |  |
| OTA loop phase margin (°) | ≥ 60 | 73.1 |  | 74.1 |  | 72.1 |  |
| OTA loop phase margin with SETTLE high (°) | ≥ 60 | 78.0 |  | 78.7 |  | 79.1 |  |
| start-up after a 1 µs ramp (µs) | ≤ 100 | 7.90 |  | 8.58 |  | 7.81 |  |
| Zt with 10 nA of light (MΩ) | 50 to 150 | 117.6 |  | 138.7 |  | 108.1 |  |
| bandwidth with 10 nA of light (kHz) | ≥ 50 | 121 |  | 105 |  | 130 |  |
| worst gain from VDD to OUT, 100 Hz to 10 kHz | ≤ 2 | 0.97 |  | 0.91 |  | 1.04 |  |
| Rd's r/R_DC | ≤ 1.4 | 1.16 |  | 1.21 |  | 1.12 |  |
| M1 V_DS at 1.08 V (mV) | ≥ 150 | 320 |  | 307 |  | 295 |  |
| VRD at 1.08 V (mV) | ≥ 100 | 209 |  | 208 |  | 213 |  |
| AO − FB (mV) | ±50 | 16.9 |  | 5.7 |  | 28.2 |  |
| servo phase margin (°) | ≥ 60 | 95.8 |  | 93.8 |  | 101.4 |  |
| input noise at 1 kHz (fA/√Hz) | ≤ 250 | 195 | 181 | 164 | 152 | 244 | 220 |
| settling after SETTLE falls (ms) | ≤ 50 | 24.5 |  | 7.7 |  | 20.6 |  |
| settling after SETTLE falls, 10 nA of light (ms) | ≤ 50 | 28.8 |  | 45.3 |  | 21.5 |  |
| release delay from SETTLE falling to FAST falling (ms) |  | 5.69 |  | 7.67 |  | 4.11 |  |
| step of OUT as FAST falls (mV) | ≤ 20 | 6.4 |  | 5.6 |  | 3.5 |  |
| recovery after power-up with SETTLE (ms) | ≤ 100 | 34.5 |  | 17.7 |  | 30.6 |  |
| recovery after a light step (ms) | ≤ 100 | 148, missed |  | 168, missed |  | 78.1 |  |
| OUT in power-down (mV) | ±50 | 0.0002 |  | 0.0000 |  | 0.010 |  |
| settling after a wake-up (ms) | ≤ 50 | 24.5 |  | 7.7 |  | 20.6 |  |

After a 1 ms ramp the core has settled before the supply reaches 90 %, so
the start-up row reads 0 there at every corner. Some rows hold at one corner
or in mismatch samples only.

| Row | Limit | Where | Figure |
|---|---|---|---|
| supply current (µA) | ≤ 40 | tt | 13.9 |
| supply current in power-down (nA) | ≤ 100 | ff_hot | 83.9 |
| release delay's timing current over its reset switch's leakage | ≥ 10 | ff_hot | 228 |
| DC current into FB (pA) | ≤ 0.1 | ff_hot | 1.30, missed |
| servo tail over gate currents | ≥ 5 | ff_hot | 9.06 |
| AO − FB (mV) | ±50 | ff, 0 °C, 1.08 V, bcs | 41.6 |
| VRD (mV) | ≥ 100 | ss, 70 °C, 1.08 V, wcs | 123.6 |
| swing under 10 nA of light (mVpp) | ≥ 300 | ss, 0 and 70 °C, 1.08 V, bcs | 319.6, 318.2 |
| THD of that swing (%) | ≤ 1 | ss, 0 and 70 °C, 1.08 V, bcs | 0.33, 0.21 |
| THD at 1.08 V, worst of 8 samples (%) | ≤ 1 | tt | 0.42 |
| Zt at 5 kHz, lowest of 8 samples (MΩ) | ≥ 50 | tt | 99.7 |
| AO − FB, largest of 8 samples (mV) | ±50 | tt | 17.3 |
| quiescent OUT, sigma of 16 samples (mV), stretch | ≤ 10 | tt | 6.43 |
| input noise at 5 kHz (fA/√Hz), stretch | ≤ 150 | tt | 117.9 |
| input noise from 10 Hz to 10 kHz, model (pA), stretch | ≤ 15 | tt, ss_cold, ff_hot | 19.9, 17.4, 22.8, missed |

The model's input noise at 5 kHz is within 0.24 dB of the transistors' at
every corner (row model_noise, at most 2 dB), and its bandwidth within 4.2 %.

Each drawn block also has its own configuration, which checks DRC and LVS
and one row on the block alone, from its extracted layout. All three end in
SIGNOFF PASS.

| Configuration | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| `signoff/cgstage.toml` | transresistance from IN to D at 5 kHz, 45 nA sink (MΩ) | ≥ 3.9 | 5.13 | 5.32 | 4.87 |
| `signoff/ota.toml` | gain-bandwidth with 0.5 pF (MHz) | ≥ 3.3 | 4.87 | 5.24 | 4.43 |
| `signoff/capfb.toml` | C2/C1 | 23.5 to 24.5 | 24.23 | 24.21 | 24.26 |

`capfb.toml` also applies a planted fault that wires one C2 unit as a dummy
in a copy of `layout/capfb.py`, and LVS catches it. `make rules` measures
the latch-up tie distance and the wide-line spacing on each drawn block with
the project's own script, and both rules are met.

The model in `model/distia_model.py` writes Zt(f), the bandwidth, the phase
departure and the input noise spectrum as functions of the blocks'
parameters, one function a quantity with its formula. You can use it in
system simulation with parameters from the `model` bench's log at your
corner (`build/signoff/distia/spec/model/CORNER/command.log`). The planted
fault `tests/faults/rd_short.patch` types Rd's length a decade short, and
the zt_5k row falls to 7.7 MΩ at tt, so signoff catches it.

Every whole-circuit bench starts warm. `benches/warm_start.py` sweeps the
supply up from 0 V in an ngspice of its own, and the bench's deck is loaded
again with every node's voltage from the top of the sweep as a nodeset, so
each operating point converges in its first Newton iteration. The post script
of every bench refuses a run in which an operating point fell back to
ngspice's transient one. `make op_mismatch` runs the ac bench on the 8
mismatch samples at ss_cold and prints FB − DL and the convergence of each
(`doc/long_runs.rst`).

Every row that is not met, and every part not built yet, is listed in
`signoff/pending` with its reason. Rows that three recorded attempts did not
meet carry the records in `doc/attempts`. `doc/budget.rst` splits the noise
and gain, `doc/crossings.rst` gives the blocks at the crossings of the
ranges, `doc/long_runs.rst` gives the largest swing at 1 % THD and the
recovery at every crossing, `make chopper_trial` runs the chopped OTA's
decision run, `make gain_range_trial` the second gain range's trial,
`doc/design_review.rst` lists the review's
findings and what covers them, `doc/design_notes.rst` records the
failures met on the way, and `doc/datasheet.rst` is the user's datasheet.

## Running it

On a fresh machine, from the project's root:

    make sim     # netlist every schematic and run every bench at tt
    make test    # measurement tests, then signoff run on every configuration

`make sim` ends by naming the benches with a missed row, and exits non-zero
while any row is missed at tt. Today two benches miss a row there: the
recovery bench (recovery_light, 148 ms) and the loop bench (fb_leakage, which
the sign-off judges at ff_hot alone and which reads 0.35 pA at tt).

`.ci/run` installs what the project uses and then runs `make test`. The
Python packages go into a virtual environment in `build/venv`, which the
Makefile makes on first use and puts first on PATH.

The project needs ngspice, xschem, KLayout, the IHP SG13G2 kit under
`$PDK_ROOT`, and the `signoff` command, which judges every row against the
specification's limits. Only a run whose last line reads SIGNOFF PASS is
signed off. While rows are pending, `signoff run` ends in SIGNOFF OPEN.

`make plots` redraws the datasheet's plots in `doc/` from the last signoff
run and from `make swing_max`.

To run one bench at one corner while you work:

    signoff sim signoff/distia.toml ac --corner ss_cold

Block decks in `benches/blocks` run with `scripts/block_sim DECK CORNER`.
