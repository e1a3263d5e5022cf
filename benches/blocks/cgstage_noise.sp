* input stage noise at 5 kHz
.include inbias_fixture.inc
VLOOP replica sense 0

.control
* run the noise analysis at 5 kHz
noise v(dl) IPH lin 1 5k 5k 1
setplot noise1
let in_fa = inoise_spectrum * 1e15
let gain = onoise_spectrum / inoise_spectrum
print in_fa gain

* refer each device to the photocurrent, in fA/rtHz
echo "contributions referred to the photocurrent (fA/rtHz)"
foreach v onoise_n.xcg.xm1.nsg13_lv_nmos onoise_n.xcg.xmls.nsg13_lv_nmos onoise_n.xcg.xmlk1.nsg13_lv_nmos onoise_n.xcg.xmlk2.nsg13_lv_nmos onoise_n.xinb.xmsk.nsg13_lv_nmos onoise_n.xinb.xmsr.nsg13_lv_nmos onoise_n.xinb.xmfs.nsg13_lv_nmos onoise_n.xinb.xmfsr.nsg13_lv_nmos onoise_n.xinb.xmcr.nsg13_lv_nmos onoise_n.xinb.xmfc.nsg13_lv_nmos onoise_n.xinb.xmfcr.nsg13_lv_nmos onoise_n.xinb.xmrs.nsg13_lv_nmos onoise_n.xinb.xmfls.nsg13_lv_nmos onoise_n.xinb.xmflr.nsg13_lv_nmos onoise_n.xinb.xmref1.nsg13_lv_nmos onoise_n.xinb.xmna.nsg13_lv_nmos onoise_n.xinb.xmnb.nsg13_lv_nmos onoise_n.xinb.xmflsk1.nsg13_lv_nmos onoise_n.xinb.xmflrk1.nsg13_lv_nmos onoise_n.xcg.xmfk.nsg13_lv_nmos onoise_n.xbias.xmndiode1.nsg13_lv_nmos onoise_n.xbias.xmdegen1.nsg13_lv_nmos
  let c = $v / gain * 1e15
  echo "$v $&c"
end
foreach v onoise_n.xcg.xmrd.nsg13_lv_pmos onoise_n.xinb.xmrr.nsg13_lv_pmos onoise_n.xinb.xmpa.nsg13_lv_pmos onoise_n.xinb.xmpbr.nsg13_lv_pmos onoise_n.xinb.xmpb1.nsg13_lv_pmos onoise_n.xinb.xmtl1.nsg13_lv_pmos onoise_n.xbias.xmmirror1.nsg13_lv_pmos onoise_n.xbias.xmpdiode1.nsg13_lv_pmos
  let c = $v / gain * 1e15
  echo "$v $&c"
end
foreach v onoise_n.xinb.xrref1.nr1 onoise_n.xinb.xrref2.nr1 onoise_n.xinb.xrref3.nr1 onoise_n.xinb.xrref4.nr1 onoise_n.xbias.xrdegen.nr1
  let c = $v / gain * 1e15
  echo "$v $&c"
end
.endc
.end
