* model deck: FB's capacitance outside the capacitor array

* Drive FB with the OTA's inverting input and the pseudo-resistor on it, AO,
* DL and DLR held at their operating points, and add FB's wire load.
vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp 0 vdd bias_gm
vfb fb 0 {dl_v} ac 1
vao ao 0 {dl_v}
vdl dl 0 {dl_v}
vdlr dlr 0 {dl_v}
xota vdd 0 dl fb out vbn stage1 ota
cl out 0 0.5p
xpseudo vdd 0 vbp ao fb dlr 0 vdd 0 pseudores
cw_fb fb 0 10f

.options method=gear reltol=1e-4 gmin=1e-15 itl1=500 itl2=500
.control
* Read the capacitance from the current into FB at 100 kHz
ac lin 1 100k 100k
let c_fb = abs(imag(i(vfb))) / (2 * pi * 1e5)
print c_fb
.endc
.end
