* model deck: C1 and C2 of the capacitor array

* Hold AO, VDD and VSS at ac ground and drive FB, all plates near their bias
vdd vdd 0 {vdd}
vss vss 0 0
vao ao 0 {dl_v}
vfb fb 0 {dl_v} ac 1
xcap vdd vss ao fb capfb

.control
* Read C1 from the AO current and C2 from the supply currents at 1 kHz
ac lin 1 1k 1k
let c1 = mag(i(vao)) / (2 * pi * 1e3)
let c2 = mag(i(vdd) + i(vss)) / (2 * pi * 1e3)
print c1 c2
.endc
.end
