* buffer distortion at 1 kHz

* Include the netlisted schematics
.include ../../build/cells/buffer.spice
.include ../../build/cells/bias_gm.spice

* Bias from the core, and from an ideal 1 uA into a unit diode
VDD vdd 0 {vdd}
Xbias vdd 0 vbn vbp 0 vdd bias_gm
IFIXTURE vdd vbnfix 1u
XFIXTURE vbnfix vbnfix 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1

* Drive IN at the OTA's output level, 0.60 V at 1.08 V and 0 C
.param amp=0.18
BLEVEL level 0 V = 0.6 + 0.03*temper/70 + 0.25*({vdd}-1.08)
VSIGNAL in level dc 0 ac 1 sin(0 {amp} 1k)

* Two buffers into 2 pF each
Xbuffer vdd 0 in out vbn 0 buffer
Xfixture vdd 0 in outfix vbnfix 0 buffer
CLOAD out 0 2p
CLOADFIX outfix 0 2p

.options method=gear reltol=1e-4
.save v(in) v(out) v(outfix)

.control
set wr_singlescale

* Set the amplitude for 320 mVpp at OUT
ac lin 1 1k 1k
let gain = mag(v(out))
let ampnew = 0.16 / gain
echo thd: gain_1k $&gain input_amplitude_v $&ampnew
set amptext = "$&ampnew"
alterparam amp = $amptext
reset

* Run two periods to settle, then five to measure
tran 1u 7m 2m 1u
echo thd: buffer on the core, then buffer on the fixture
fourier 1k v(out)
fourier 1k v(outfix)
meas tran outmax max v(out)
meas tran outmin min v(out)
let vpp_mv = (outmax - outmin) * 1e3
echo thd: vpp_mv $&vpp_mv out_min_v $&outmin
.endc
.end
