* ota open loop, A0, GBW, phase margin, ranges, noise, supply
* Include the netlisted schematic with its .subckt line enabled
.include ../../build/cells/ota.spice
.options gmin=1e-15
.param cm=0.6 shift=0

* Bias fixture, ideal 1 uA into one VBN unit
VDD vdd 0 {vdd}
IREF vdd vbn 1u
XMB vbn vbn 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1

* Loop closed at DC by 1e9 H, open for AC through 1 F
VCM inp 0 {cm} ac 1
XO vdd 0 inp inn out vbn stage1 ota
CL out 0 0.4p
VSH outs out {shift}
LB outs inn 1e9
CB inn 0 1

.control
save all

* Measure supply current
op
let iota = -i(VDD) - 1e-6
echo "ota_open: supply current without the 1 uA fixture (uA)"
print iota*1e6 v(out) v(xo.x) v(xo.y) v(xo.t)

* Measure A0, GBW and phase margin with 0.4 pF
ac dec 40 1 1e9
let gain = db(v(out)/v(inp))
let phase = 180/pi*unwrap(cph(v(out)/v(inp)))
meas ac a0_db find gain at=1
meas ac gbw_hz when gain=0
meas ac phase_u find phase when gain=0
let pm_deg = 180 + phase_u
print a0_db gbw_hz pm_deg

* Measure input noise at 5 kHz
noise v(out) VCM lin 2 5000 5001
setplot noise1
let n5k = inoise_spectrum[0]*1e9
echo "ota_open: input noise at 5 kHz (nV/rtHz)"
print n5k
setplot ac1

* Sweep the input common mode, gain at 10 Hz
echo "ota_open: A0 (dB) against input common mode"
foreach level 0.30 0.33 0.36 0.39 0.42 0.45 0.48 0.51 0.54 0.57 0.60 0.63 0.66 0.69 0.72 0.75 0.78 0.81 0.84 0.87 0.90 0.93 0.96 0.99 1.02 1.05 1.08 1.11 1.14 1.17 1.20 1.23 1.26 1.29
  if $level le @VDD[dc] - 0.05
    alter VCM dc = $level
    ac lin 1 10 10
    let g = db(v(out)/v(inp))
    echo "cm $level a0_db $&g"
  end
end
alter VCM dc = 0.6

* Sweep the output level at 0.6 V common mode
echo "ota_open: A0 (dB) against output level"
foreach level 0.30 0.32 0.34 0.36 0.38 0.40 0.42 0.44 0.46 0.48 0.50 0.52 0.54 0.56 0.58 0.60 0.62 0.64 0.66 0.68 0.70 0.72 0.74 0.76 0.78 0.80 0.82 0.84 0.86 0.88 0.90 0.92 0.94 0.96 0.98 1.00 1.02 1.04 1.06 1.08 1.10 1.12 1.14 1.16 1.18 1.20
  if $level le @VDD[dc] - 0.1
    alter VSH dc = 0.6 - $level
    ac lin 1 10 10
    let g = db(v(out)/v(inp))
    echo "out $level a0_db $&g"
  end
end
.endc
