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
1 + C2/C1 = 49. A back-to-back PMOS pseudo-resistor across C1 sets the OTA's DC
point, and an NMOS follower drives OUT.

```
 VDD ──┬─────────────────────────────────────────┬────────────┐
       Rd (PMOS, gate VRD from the servo)         C2, 44 units  C2, 4 units to VSS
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
| OUT | output into up to 2 pF, quiescent level 0.48 V at typical (idle bench, schematic) |

## Cells

| Cell | Content |
|---|---|
| `bias_gm` | constant-gm core with an rppd resistor, 1 µA a branch, and its start-up |
| `inbias` | the 80 nA sink at IN, the gate bias VCG, and the servo that ties Rd's DC resistance to an rppd reference |
| `cgstage` | M1, Rd and the LS follower with its sink |
| `ota` | two-stage Miller OTA with an NMOS input pair |
| `capfb` | C1 and 48 C2 units of cap_cmim in a 7 x 7 array ringed by dummies |
| `pseudores` | back-to-back PMOS pseudo-resistor |
| `buffer` | NMOS source follower and its sink |

Each cell is an xschem schematic in `xschem/`. The top level
`netlist/distia.spice` wires them and carries estimated wire loads. The
schematic of `capfb` is typed out by `xschem/capfb.py`.

## Results

The figures come from `signoff run signoff/distia.toml` on the schematic,
with the kit's models. No block is drawn yet, so no figure comes from an
extracted layout, and no model exists yet. Swing and THD are at 1.08 V.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Zt at 5 kHz (MΩ) | ≥ 50 | 113.5 | 127.9 | 94.8 |
| bandwidth (kHz) | ≥ 50 | 288 | 252 | 414 |
| phase departure, 100 Hz to 5 kHz (°) | ≤ 10 | 7.5 | 1.6 | 44.0, missed |
| input noise at 5 kHz (fA/√Hz) | ≤ 250 | 186 | 164 | 236 |
| swing (mVpp) | ≥ 300 | 320 | 320 | 334 |
| THD (%) | ≤ 1 | 0.17 | 0.37 | 0.48 |
| supply current (µA) | ≤ 40 | 13.1 | | |
| pulse Zt (MΩ) | ≥ 50 | 116.8 | 141.4 | 29.4, missed |
| OTA loop phase margin (°) | ≥ 60 | 69.0 | 70.6 | 67.7 |
| start-up after a 1 µs ramp (µs) | ≤ 100 | 5.3 | 6.2 | 4.9 |
| Zt with 10 nA of light (MΩ) | ≥ 50 | 120.3 | 140.5 | 97.4 |
| gain from VDD to OUT at 1 kHz | ≤ 2 | 0.96 | 0.77 | 0.73 |
| Rd's r/R_DC | ≤ 1.4 | 1.18 | 1.23 | 1.10 |
| servo phase margin (°) | ≥ 60 | 95.8 | 93.6 | 110.9 |
| DC current into FB (pA) | ≤ 0.1 at ff_hot | | | 1.13, missed |

After a 1 ms ramp the core has settled before the supply reaches 90 %, so
the start-up figure reads 0 at every corner. The stretch row for noise at tt (150 fA/√Hz) is missed at 186 fA/√Hz, and the
quiescent output spreads by 20.8 mV (sigma over 16 mismatch samples) against
a stretch goal of 10 mV. Every row that is not met, and every part not built
yet, is listed in `signoff/pending` with its reason. `doc/budget.rst` splits
the noise and gain, `doc/design_review.rst` lists the review's findings and
what covers them, and `doc/design_notes.rst` records the failures met on the
way.

## Running it

On a fresh machine, from the project's root:

    make sim     # netlist every schematic and run every bench at tt
    make test    # measurement tests, then signoff run on every configuration

`.ci/run` installs what the project uses and then runs `make test`.

The project needs ngspice, xschem, KLayout, the IHP SG13G2 kit under
`$PDK_ROOT`, and the `signoff` command, which judges every row against the
specification's limits. Only a run whose last line reads SIGNOFF PASS is
signed off. While rows are pending, `signoff run` ends in SIGNOFF OPEN.

To run one bench at one corner while you work:

    signoff sim signoff/distia.toml ac --corner ss_cold

Block decks in `benches/blocks` run with `scripts/block_sim DECK CORNER`.
