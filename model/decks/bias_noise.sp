* model deck: noise of the input bias lines

* Hold IN at its operating point and read the sink's current through a
* current-controlled source, with the bias core feeding the input bias.
vdd vdd 0 dc {vdd} ac 1
xbias vdd 0 vbn vbp 0 vdd bias_gm
xinbias vdd 0 vbn vbp insink vcg vrd replica replica 0 0 vdd inbias
vhold insink 0 {in_v}
hsense sense 0 vhold 1
cw_vbn vbn 0 20f
cw_vbp vbp vdd 10f
cw_vcg vcg 0 5f
cw_vrd vrd vdd 5f

.options method=gear reltol=1e-4 gmin=1e-15 itl1=500 itl2=500
.control
* Read the sink's current noise into IN. Each noise analysis makes two plots,
* the spectrum and its integral, so the spectra are noise1, noise3 and noise5.
noise v(sense) vdd dec 10 1 1meg
setplot noise1
wrdata sink_noise.txt onoise_spectrum

* Read the noise on Rd's gate line and on M1's gate line
noise v(vrd) vdd dec 10 1 1meg
setplot noise3
wrdata vrd_noise.txt onoise_spectrum
noise v(vcg) vdd dec 10 1 1meg
setplot noise5
wrdata vcg_noise.txt onoise_spectrum
.endc
.end
