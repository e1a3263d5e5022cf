* model deck: output buffer into 2 pF

* Bias from the core, input at AO's level from an ac source
vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp 0 vdd bias_gm
vin in 0 {ao_v} ac 1
xbuf vdd 0 in out vbn 0 buffer
cload out 0 2p

.options method=gear reltol=1e-4 gmin=1e-15 itl1=500 itl2=500
.control
* Read the gain at 1 kHz and the -3 dB frequency
ac dec 20 100 1g
let gain = mag(v(out))
meas ac a_buf find gain at=1k
let level = a_buf / sqrt(2)
meas ac f_buf when gain=level fall=1
print a_buf f_buf
.endc
.end
