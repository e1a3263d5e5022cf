* model deck: OTA gain, bandwidth and input noise

* Bias from the core and input common mode at DL's operating point. The loop
* is closed at DC by 1e9 H and open for AC through 1 F. AO carries its loads
* of the circuit: C1 of the array, the pseudo-resistor's tap divider to DLR
* (2 MOhm, which sets the OTA's DC gain) and the buffer into 2 pF.
vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp 0 vdd bias_gm
vcm inp 0 {dl_v} ac 1
vdlr dlr 0 {dl_v}
xota vdd 0 inp inn out vbn stage1 ota
xcap vdd 0 out inn capfb
xpseudo vdd 0 vbp out inn dlr 0 vdd 0 pseudores
xbuf vdd 0 out obuf vbn 0 buffer
cload obuf 0 2p
lb out inn 1e9
cb inn 0 1

.options method=gear reltol=1e-4 gmin=1e-15 itl1=500 itl2=500
.control
* Write the open-loop gain
ac dec 40 1 1g
let gain = v(out) / v(inp)
wrdata ota_ac.txt gain

* Refer the output noise to the input
noise v(out) vcm dec 10 1 1meg
setplot noise1
wrdata ota_noise.txt inoise_spectrum
.endc
.end
