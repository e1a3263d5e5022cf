* capfb C2 over C1 from an ac run
.include ../../build/cells/capfb.spice

* Hold AO, VDD and VSS at ac ground and drive FB, all plates near their bias
VDD vdd 0 {vdd}
VSS vss 0 0
VAO ao 0 0.6
VFB fb 0 0.6 ac 1
XDUT vdd vss ao fb capfb

.control
* Read C1 from the AO current and C2 from the supply currents
ac dec 10 100 10k
let c1 = 1e12*mag(i(VAO))/(2*pi*frequency)
let c2 = 1e12*mag(i(VDD) + i(VSS))/(2*pi*frequency)
let ratio = c2/c1

* Print C1 and C2 in pF and their ratio, at 1 kHz
echo "capfb_ratio: C1 and C2 at 1 kHz (pF), C2/C1"
meas ac c1_pf find c1 at=1k
meas ac c2_pf find c2 at=1k
meas ac c2_c1 find ratio at=1k
.endc
.end
