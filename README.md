# distia

distia is a low-noise photocurrent front end for the optical channel of a
wearable PPG chip. You place it next to an on-chip photodiode, and it turns
the photodiode's nanoamp current into a voltage with at least 50 MΩ of
transimpedance and at most 250 fA/√Hz of input noise at 5 kHz. It is built in
IHP SG13G2 with sg13_lv MOS devices, runs from 1.08 to 1.32 V over 0 to 70 °C,
and has no trim.

The signal path is an improved capacitive-feedback TIA. The photocurrent
enters the source of a common-gate device M1, whose drain load Rd is a
long-channel PMOS in triode. An NMOS follower LS shifts the drain voltage down
to the OTA's input, and a Miller OTA with C1 and C2 around it multiplies it by
1 + C2/C1 = 50. A linear PMOS pseudo-resistor across C1 sets the OTA's DC
point, and an NMOS follower drives OUT.

```
 VDD ──┬─────────────────────────────────────────┬────────────┐
       Rd (PMOS, gate VRD from the servo)         C2, 90 units  C2, 8 units to VSS
       │                                          │
       D ── LS ── DL ──(+)                        FB ──┬── C1 ──┐
       │               OTA ─────────── (−)             └─ pseudo-R ┤
 VCG ─ M1                └───────────────────────────────────── AO ─┴─ buffer ── OUT
       │
 IN ───┤  photodiode cathode, anode on VSS
       sink I_B = 80 nA, gate filtered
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
| OUT | output into up to 2 pF, quiescent level 0.51 V at typical (idle bench, schematic) and 0.50 V with the drawn blocks extracted |

## Cells

| Cell | Content | Drawn area (µm²) |
|---|---|---|
| `bias_gm` | constant-gm core with an rppd resistor, 1 µA a branch, and its start-up | not drawn |
| `inbias` | the 80 nA sink at IN, the gate bias VCG, and the servo that ties Rd's DC resistance to an rppd reference | not drawn |
| `cgstage` | M1, Rd and the LS follower with its sink, and a second follower that gives DLR, a copy of DL | 3,135 |
| `ota` | two-stage Miller OTA with an NMOS input pair | 1,672 |
| `capfb` | C1 (2 units) at the centre of a 12 x 12 array of cap_cmim, 98 C2 units around it and a ring of 44 dummies | 39,085 |
| `pseudores` | four balanced PMOS pairs in series, each gate held a replica's V_SG below a tap of a divider from AO to DLR | not drawn |
| `buffer` | NMOS source follower and its sink | not drawn |

Each cell is an xschem schematic in `xschem/`. The top level
`netlist/distia.spice` wires them and carries estimated wire loads on the
nets between blocks. The schematics of `capfb` and `pseudores` are typed out
by `xschem/capfb.py` and `xschem/pseudores.py`. The drawn cells are made by
one KLayout script each in `layout/` (`make layout`), and `doc/` holds a
picture of each. The areas are those that `signoff run` prints for the three
block configurations.

## Results

The figures come from two runs at the three sign-off corners, with the kit's
models. The "sch" columns are `signoff sim signoff/distia.toml BENCH
--schematic`, with every cell from its schematic. The "ext" columns are
`signoff run signoff/distia.toml`, with cgstage, ota and capfb from their
extracted layouts and the other cells from their schematics. The "model"
columns are the equation model of `model/distia_model.py`, filled by the
`model` bench of the same signoff run from block decks at each corner. Missed
rows are marked. `doc/datasheet.rst` gives every figure with its minimum,
typical and maximum, and the plots.

| Row | Limit | tt sch | tt ext | tt model | ss_cold sch | ss_cold ext | ss_cold model | ff_hot sch | ff_hot ext | ff_hot model |
|---|---|---|---|---|---|---|---|---|---|---|
| Zt at 5 kHz (MΩ) | ≥ 50 | 108.7 | 110.8 | 110.3 | 126.6 | 128.5 | 127.8 | 91.7 | 93.8 | 93.4 |
| bandwidth (kHz) | ≥ 50 | 236 | 228 | 197 | 207 | 199 | 169 | 278 | 269 | 227 |
| phase departure, 100 Hz to 5 kHz (°) | ≤ 10 | 3.6 | 3.8 | 4.2 | 3.4 | 3.6 | 3.9 | 6.7 | 7.1 | 7.8 |
| input noise at 5 kHz (fA/√Hz) | ≤ 250 | 179 | 178 | 173 | 157 | 156 | 152 | 213 | 212 | 206 |
| swing at 1.08 V (mVpp) | ≥ 300 | 320 | 320 |  | 320 | 321 |  | 320 | 319 |  |
| THD at 1.08 V (%) | ≤ 1 | 0.15 | 0.08 |  | 0.13 | 0.07 |  | 0.19 | 0.22 |  |
| pulse Zt (MΩ) | ≥ 50 | 113.5 | 115.2 |  | 138.1 | 139.7 |  | 91.3 | 92.9 |  |
| OTA loop phase margin (°) | ≥ 60 | 71.2 | 71.7 |  | 70.0 | 70.8 |  | 70.4 | 70.7 |  |
| start-up after a 1 µs ramp (µs) | ≤ 100 | 6.72 | 6.59 |  | 7.23 | 7.06 |  | 6.69 | 6.58 |  |
| Zt with 10 nA of light (MΩ) | 50 to 150 | 114.9 | 117.0 |  | 139.2 | 141.3 |  | 94.3 | 96.3 |  |
| bandwidth with 10 nA of light (kHz) | ≥ 50 | 241 | 232 |  | 210 | 201 |  | 284 | 274 |  |
| gain from VDD to OUT at 1 kHz | ≤ 2 | 0.92 | 1.06 |  | 0.93 | 1.02 |  | 1.04 | 1.22 |  |
| Rd's r/R_DC | ≤ 1.4 | 1.16 | 1.16 |  | 1.21 | 1.21 |  | 1.10 | 1.08 |  |
| M1 V_DS at 1.08 V (mV) | ≥ 150 | 362 | 362 |  | 334 | 334 |  | 335 | 335 |  |
| VRD at 1.08 V (mV) | ≥ 100 | 196 | 196 |  | 220 | 220 |  | 127 | 127 |  |
| AO − FB (mV) | ±50 | 29.9 | 30.3 |  | 10.3 | 10.5 |  | 41.5 | 42.4 |  |
| servo phase margin (°) | ≥ 60 | 95.4 | 95.4 |  | 93.1 | 93.1 |  | 106.5 | 106.2 |  |
| input noise at 1 kHz (fA/√Hz) | ≤ 250 | 330, missed | 327, missed | 297, missed | 276, missed | 273, missed | 250.3, missed | 425, missed | 422, missed | 370, missed |
| recovery after power-up (ms) | ≤ 100 | 200, missed | 200, missed |  | 200, missed | 200, missed |  | 160, missed | 141, missed |  |
| recovery after a light step (ms) | ≤ 100 | 199, missed | 178, missed |  | 199, missed | 199, missed |  | 85 | 77 |  |

After a 1 ms ramp the core has settled before the supply reaches 90 %, so
the start-up row reads 0 there at every corner. A recovery figure of 200 ms
(199 ms for the light step) means that OUT had not settled by the end of the
run. Some rows hold at one corner or in mismatch samples only.

| Row | Limit | Where | sch | ext |
|---|---|---|---|---|
| supply current (µA) | ≤ 40 | tt | 13.73 | 13.66 |
| DC current into FB (pA) | ≤ 0.1 | ff_hot | 1.21, missed | 1.29, missed |
| servo tail over gate currents | ≥ 5 | ff_hot | 7.11 | 7.12 |
| AO − FB (mV) | ±50 | ff, 0 °C, 1.08 V, bcs | 76.6, missed | 77.1, missed |
| VRD (mV) | ≥ 100 | ss, 70 °C, 1.08 V, wcs | 130.5 | 130.5 |
| THD at 1.08 V, worst of 8 samples (%) | ≤ 1 | tt | 0.17 | 0.10 |
| Zt at 5 kHz, lowest of 8 samples (MΩ) | ≥ 50 | tt | 99.7 | 100.3 |
| AO − FB, largest of 8 samples (mV) | ±50 | tt | 33.3 | 33.5 |
| quiescent OUT, sigma of 16 samples (mV), stretch | ≤ 10 | tt | 7.24 | 5.68 |
| input noise at 5 kHz (fA/√Hz), stretch | ≤ 150 | tt | 179, missed | 178, missed |

The input noise integrated from 10 Hz to 10 kHz is 32.7 pA at tt in the
model (32.1 pA in the noise bench of the extracted run), against the stretch
row's 15 pA. The model's input noise at 5 kHz is within 0.25 dB of the
transistors' at every corner (row model_noise, at most 2 dB).

Each drawn block also has its own configuration, which checks DRC and LVS
and one row on the block alone, from its extracted layout. All three end in
SIGNOFF PASS.

| Configuration | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| `signoff/cgstage.toml` | transresistance from IN to D at 5 kHz (MΩ) | ≥ 2.2 | 2.89 | 2.99 | 2.76 |
| `signoff/ota.toml` | gain-bandwidth (MHz) | ≥ 4 | 5.56 | 6.00 | 5.04 |
| `signoff/capfb.toml` | C2/C1 | 48 to 50 | 49.43 | 49.39 | 49.47 |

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
both the zt_5k row and the model's Zt fall (to 8.3 MΩ at tt).

Every row that is not met, and every part not built yet, is listed in
`signoff/pending` with its reason. Rows that three recorded attempts did not
meet carry the records in `doc/attempts`. `doc/budget.rst` splits the noise
and gain, `doc/crossings.rst` gives the blocks at the crossings of the
ranges, `doc/long_runs.rst` gives the largest swing at 1 % THD and the
recovery at every crossing, `doc/design_review.rst` lists the review's
findings and what covers them, `doc/design_notes.rst` records the
failures met on the way, and `doc/datasheet.rst` is the user's datasheet.

## Running it

On a fresh machine, from the project's root:

    make sim     # netlist every schematic and run every bench at tt
    make test    # measurement tests, then signoff run on every configuration

`make sim` ends by naming the benches with a missed row, and exits non-zero
while any row is missed at tt (today noise_1k and the two recovery rows).

`.ci/run` installs what the project uses and then runs `make test`.

The project needs ngspice, xschem, KLayout, the IHP SG13G2 kit under
`$PDK_ROOT`, and the `signoff` command, which judges every row against the
specification's limits. Only a run whose last line reads SIGNOFF PASS is
signed off. While rows are pending, `signoff run` ends in SIGNOFF OPEN.

`make plots` redraws the datasheet's plots in `doc/` from the last signoff
run and from `make swing_max`.

To run one bench at one corner while you work:

    signoff sim signoff/distia.toml ac --corner ss_cold

Block decks in `benches/blocks` run with `scripts/block_sim DECK CORNER`.
