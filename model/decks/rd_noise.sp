* model deck: Rd's noise with quiet bias lines

* Hold VCG, VRD and VBN at their operating points from the front deck, and
* feed I_B from an ideal source, so that the noise at D is Rd's alone. M1
* adds none, because its source sees an ideal current source. D carries its
* own next stage, the two followers inside cgstage, and DL and DLR are left
* open because they load only those followers' sources.
vdd vdd 0 {vdd}
vvcg vcg 0 {vcg_v}
vvrd vrd 0 {vrd_v}
vvbn vbn 0 {vbn_v}
isink in 0 {i_bias}
xcg vdd 0 in vcg vrd vbn d dl dlr cgstage
iph in 0 dc 0 ac 1

.options method=gear reltol=1e-4 gmin=1e-15 itl1=500 itl2=500
.control
* Refer the noise at D to the input current
noise v(d) iph dec 10 1 1meg
setplot noise1
wrdata rd_noise.txt inoise_spectrum
.endc
.end
