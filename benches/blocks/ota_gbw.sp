* ota open-loop gain-bandwidth product and DC gain
* Include the netlisted schematic with its .subckt line enabled
.include ../../build/cells/ota.spice
.options gmin=1e-15

* Bias fixture, ideal 1 uA into one VBN unit
VDD vdd 0 {vdd}
IREF vdd vbn 1u
XMB vbn vbn 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1

* Loop closed at DC by 1e9 H, open for AC through 1 F, 0.5 pF load
VCM inp 0 0.6 ac 1
XO vdd 0 inp inn out vbn stage1 ota
CL out 0 0.5p
LB out inn 1e9
CB inn 0 1

.control
save v(out) v(inp) v(inn)

* Print the operating point
op
echo "ota_gbw: V(OUT) and V(INN) at the operating point (V)"
print v(out) v(inn)

* Measure A0 at 10 Hz and the unity-gain frequency
ac dec 40 1 1g
let gain = db(v(out)/v(inp))
meas ac a0 find gain at=10
meas ac fu when gain=0
let a0_db = a0
let gbw_mhz = fu/1e6
echo "ota_gbw: open-loop DC gain (dB) and gain-bandwidth product (MHz) with 0.5 pF"
print a0_db gbw_mhz
.endc
