* pseudores resistance and I(V) at the operating point
.include ../../build/cells/pseudores.spice
.include ../../build/cells/bias_gm.spice
.options method=gear reltol=1e-5 gmin=1e-15 abstol=1e-16

* Bias core with its usual load, so VBP sits as in the circuit
VDD vdd 0 {vdd}
Xbias vdd 0 vbn vbp 0 vdd bias_gm
XLOADN vddl vbn 0 0 sg13_lv_nmos w=20u l=4u ng=1 m=1
XLOADP 0 vbp vddl vddl sg13_lv_pmos w=40u l=4u ng=1 m=1
VL vddl 0 {vdd}

* FB and DLR held at 0.6 V, AO swept around them
VB b 0 0.6
VDLR dlr 0 0.6
VA a 0 0.6

* Fast mode off, switched on for the second half
VFAST fast 0 0
XP vdd 0 vbp a b dlr fast vdd 0 pseudores

.control
* Take R from a 40 mV sweep through the operating point
dc VA 0.58 0.62 0.02
let ib = i(VB)
let r_gohm = 0.04 / (ib[2] - ib[0]) / 1e9
let offset_pa = -ib[1] * 1e12
let dlr_na = -i(VDLR)
let dlr_na = dlr_na[1] * 1e9
echo "pseudores_iv: R at the operating point (GOhm), current drawn from B with no voltage (pA), current from DLR into the last replica and the divider (nA)"
print r_gohm offset_pa dlr_na

* Take the current at the ends of the swing
dc VA 0.4 0.8 0.2
let iswing = i(VB) * 1e12
let i_minus_pa = iswing[0]
let i_plus_pa = iswing[2]
echo "pseudores_iv: current into B at -0.2 V and +0.2 V (pA)"
print i_minus_pa i_plus_pa

* Switch the fast mode on
alter VFAST dc = {vdd}
dc VA 0.58 0.62 0.02
let ibf = i(VB)
let r_fast_mohm = 0.04 / (ibf[2] - ibf[0]) / 1e6
let dlr_fast_na = -i(VDLR)
let dlr_fast_na = dlr_fast_na[1] * 1e9
echo "pseudores_iv: fast mode R at the operating point (MOhm), current from DLR (nA)"
print r_fast_mohm dlr_fast_na

* Compare the two polarities in the fast mode
dc VA 0.4 0.8 0.05
let iswing = i(VB) * 1e9
let i_fast_minus_na = iswing[0]
let i_fast_plus_na = iswing[8]
let i_fast_minus50_na = iswing[3]
let i_fast_plus50_na = iswing[5]
echo "pseudores_iv: fast mode current into B at -0.2, +0.2, -0.05 and +0.05 V (nA)"
print i_fast_minus_na i_fast_plus_na i_fast_minus50_na i_fast_plus50_na
.endc
.end
