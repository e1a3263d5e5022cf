* model deck: input stage with its bias and its loads

* Every block wired as in the top level, so that D, DL and DLR carry the OTA,
* the pseudo-resistor and its divider as their next stages. VRD passes through
* a source that injects on Rd's gate line, and the sink's current through a
* source that reads I_B.
vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp 0 vdd bias_gm
xinbias vdd 0 vbn vbp insink vcg vrdline replica replica 0 0 vdd inbias
vib in insink 0
vrdinject vrdline vrd dc 0 ac 0
xcg vdd 0 in vcg vrd vbn d dl dlr cgstage
xota vdd 0 dl fb ao vbn stage1 ota
xcap vdd 0 ao fb capfb
xpseudo vdd 0 vbp ao fb dlr 0 vdd 0 pseudores
xbuf vdd 0 ao out vbn 0 buffer
cload out 0 2p

* Photodiode, photocurrent and a current probe at D
cpd in 0 1p
idark in 0 100p
iph in 0 dc 0 ac 1
iprobe d 0 dc 0 ac 0

* Wire loads of the top level
cw_vbn vbn 0 20f
cw_vbp vbp vdd 10f
cw_vcg vcg 0 5f
cw_vrd vrd vdd 5f
cw_in in 0 10f
cw_dl dl 0 5f
cw_dlr dlr 0 5f
cw_fb fb 0 10f
cw_ao ao 0 8f
cw_out out 0 10f

.options method=gear reltol=1e-4 gmin=1e-15 itl1=500 itl2=500
.control
* Print the operating point
op
let in_v = v(in)
let vcg_v = v(vcg)
let vrd_v = v(vrd)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let d_v = v(d)
let dl_v = v(dl)
let i_bias = i(vib)
print in_v vcg_v vrd_v vbn_v vbp_v d_v dl_v i_bias

* Read r and the follower's gain at 1 kHz. The photocurrent leaves IN, so
* every response reads with a minus sign.
ac lin 1 1k 1k
let r = mag(v(d))
let a_ls = mag(v(dl) / v(d))
print r a_ls

* Read M1's input conductance and IN's capacitance from the input admittance
ac lin 1 1k 1k
let g_m1 = real(-1 / v(in))
print g_m1
ac lin 1 1meg 1meg
let c_in = imag(-1 / v(in)) / (2 * pi * 1e6) - 1e-12
print c_in

* Read D's capacitance from a current drawn out of D
alter @iph[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 1meg 1meg
let c_d = imag(-1 / v(d)) / (2 * pi * 1e6)
print c_d

* Read D's swing per volt on Rd's gate line, which r turns into a current
alter @iprobe[acmag] = 0
alter @vrdinject[acmag] = 1
ac lin 1 1k 1k
let d_per_vrd = mag(v(d))
print d_per_vrd
.endc
.end
