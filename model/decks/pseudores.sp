* model deck: pseudo-resistor at the operating point

* Bias core with its usual load on VBP, FB, DL and DLR held at DL's level,
* and AO stepped 20 mV either side of it.
vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp 0 vdd bias_gm
xloadn vddl vbn 0 0 sg13_lv_nmos w=20u l=4u ng=1 m=1
xloadp 0 vbp vddl vddl sg13_lv_pmos w=40u l=4u ng=1 m=1
vl vddl 0 {vdd}
vb b 0 {dl_v}
vdl dl 0 {dl_v}
vdlr dlr 0 {dl_v}
va a 0 {dl_v}
xpseudo vdd 0 vbp a b dlr 0 vdd 0 pseudores

.options method=gear reltol=1e-5 gmin=1e-15 abstol=1e-16 itl2=500
.control
* Take R from the current into B over a 40 mV sweep of A
let va_op = @va[dc]
let va_low = va_op - 0.02
let va_high = va_op + 0.02
dc va $&va_low $&va_high 0.02
let ib = i(vb)
let r_pr = 0.04 / (ib[2] - ib[0])
print r_pr
.endc
.end
