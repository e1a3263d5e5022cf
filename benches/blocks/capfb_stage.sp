* capfb closed gain stage, gain, bandwidth, loop gain, FB leakage
* Include the netlisted schematics with their .subckt lines enabled
.include ../../build/cells/ota.spice
.include ../../build/cells/capfb.spice
.include ../../build/cells/pseudores.spice
.options gmin=1e-15 abstol=1e-15

* Start near the intended operating point, the FB node is held only by TOhms
.nodeset v(ao)=0.6 v(fb)=0.6 v(ao2)=0.6 v(fb2)=0.6 v(inn2)=0.6

* Bias fixture, ideal 1 uA into one VBN unit
VDD vdd 0 {vdd}
IREF vdd vbn 1u
XMB vbn vbn 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1

* Closed stage, INP from 0.6 V through 150 kOhm
VIN src 0 0.6 ac 1
RS src inp 150k
XO vdd 0 inp inn ao vbn ota
VFB fb inn 0
XC vdd 0 ao fb capfb
XP ao fb pseudores
CB ao 0 0.1p

* Broken copy, 1e9 H from FB to INN, test source through 1 F
RS2 src inp2 150k
XO2 vdd 0 inp2 inn2 ao2 vbn ota
XC2 vdd 0 ao2 fb2 capfb
XP2 ao2 fb2 pseudores
CB2 ao2 0 0.1p
LB fb2 inn2 1e9
VT tst 0 0
CT tst inn2 1

* Probe copy of the pseudo-resistor for R at the operating point
VH h 0 0
XPH h 0 pseudores

* Unit capacitor probe
VCAP ctop 0 0
XCU ctop 0 cap_cmim w=12.9e-6 l=12.9e-6 m=1

.control
save all

* Print the operating point
op
let ifb = i(VFB)*1e12
let vpr = v(ao) - v(fb)
echo "capfb_stage: V(INP), V(AO), V(FB), V(AO)-V(FB), current into FB (pA)"
print v(inp) v(ao) v(fb) vpr ifb
set vprval = "$&vpr"

* Gain from INP to AO
alter VCAP ac = 1
ac dec 40 0.01 100meg
let gain = db(v(ao)/v(inp))
meas ac g1k find gain at=1k
meas ac g5k find gain at=5k
let g1kv = 10^(g1k/20)
let g5kv = 10^(g5k/20)
let cunit = mag(i(VCAP))/(2*pi*frequency)
meas ac c1k find cunit at=1k
let level = g1k - 3
meas ac f_low when gain=level rise=1
meas ac f_high when gain=level fall=last
echo "capfb_stage: gain at 1 kHz and 5 kHz (V/V), -3 dB points (Hz), unit capacitor (pF)"
print g1kv g5kv f_low f_high c1k*1e12

* Loop gain by breaking at INN
alter VIN ac = 0
alter VCAP ac = 0
alter VT ac = 1
ac dec 40 1 100meg
let loop = -v(fb2)/v(inn2)
let lg = db(loop)
let lp = 180/pi*unwrap(cph(loop))
meas ac lg1k find lg at=1k
meas ac fu when lg=0
meas ac pu find lp when lg=0
let pm = 180 + pu
echo "capfb_stage: loop gain at 1 kHz (dB), crossover (Hz), phase margin (deg)"
print lg1k fu pm

* Pseudo-resistor at the operating point
alter VT ac = 0
alter VH dc = $vprval
alter VH ac = 1
ac lin 1 0.01 0.01
let rpr = 1/real(-i(VH))/1e9
echo "capfb_stage: pseudo-resistor small-signal R at the operating point (GOhm)"
print rpr
.endc
