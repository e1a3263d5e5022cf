* buffer operating point and bandwidth

* Include the netlisted schematics
.include ../../build/cells/buffer.spice
.include ../../build/cells/bias_gm.spice

* Bias from the core, and from an ideal 1 uA into a unit diode
VDD vdd 0 {vdd}
Xbias vdd 0 vbn vbp 0 vdd bias_gm
IFIXTURE vdd vbnfix 1u
XFIXTURE vbnfix vbnfix 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1

* Drive IN at the OTA's output level, 0.60 V at 1.08 V and 0 C
BLEVEL level 0 V = 0.6 + 0.03*temper/70 + 0.25*({vdd}-1.08)
VSIGNAL in level dc 0 ac 1

* Two buffers into 2 pF each, with separate supplies
VDDBUF vdd vddbuf 0
VDDFIX vdd vddfix 0
Xbuffer vddbuf 0 in out vbn 0 buffer
Xfixture vddfix 0 in outfix vbnfix 0 buffer
CLOAD out 0 2p
CLOADFIX outfix 0 2p

.control
set wr_singlescale

* Report the rest point of each buffer
op
let out_v = v(out)
let outfix_v = v(outfix)
let idd_ua = i(vddbuf) * 1e6
let iddfix_ua = i(vddfix) * 1e6
echo op: buffer in_v $&v(in) out_v $&out_v supply_ua $&idd_ua
echo op: fixture in_v $&v(in) out_v $&outfix_v supply_ua $&iddfix_ua
foreach name buffer fixture
  let gms_us = (@n.x{$name}.xmfollow.nsg13_lv_nmos[gm] + @n.x{$name}.xmfollow.nsg13_lv_nmos[gmb]) * 1e6
  let sink_ua = @n.x{$name}.xmsink.nsg13_lv_nmos[ids] * 1e6
  echo op: $name follower_gms_us $&gms_us sink_ua $&sink_ua
end

* Report the sink at the lowest IN
alter vsignal dc = -0.19
op
foreach name buffer fixture
  let vds = @n.x{$name}.xmsink.nsg13_lv_nmos[vds]
  let vdss = @n.x{$name}.xmsink.nsg13_lv_nmos[vdss]
  let margin = vds - vdss
  echo op: $name lowest out_v $&vds sink_vdsat_v $&vdss margin_v $&margin
end
alter vsignal dc = 0

* Find gain, pole and input capacitance
ac dec 20 1k 1g
let gain = mag(v(out))
let gainfix = mag(v(outfix))
meas ac gain_1k find gain at=1k
meas ac gainfix_1k find gainfix at=1k
let g3 = gain_1k / sqrt(2)
let g3fix = gainfix_1k / sqrt(2)
let pole = 0
let polefix = 0
meas ac pole when gain=$&g3 fall=1
meas ac polefix when gainfix=$&g3fix fall=1
let cin = -imag(i(vsignal)) / (2 * pi * frequency)
meas ac cin_ff find cin at=10k
let pole_mhz = pole / 1e6
let polefix_mhz = polefix / 1e6
let cin_ff = cin_ff * 1e15
echo ac: buffer gain_1k $&gain_1k pole_mhz $&pole_mhz
echo ac: fixture gain_1k $&gainfix_1k pole_mhz $&polefix_mhz
echo ac: input_ff $&cin_ff for both buffers together
.endc
.end
