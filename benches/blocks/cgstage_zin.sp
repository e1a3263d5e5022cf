* cgstage transresistance from IN to D
.include ../../build/cells/cgstage.spice

* Supply and ideal bias sources; VRD and VCG are set by the searches below
VDD vdd 0 {vdd}
VRD vrd 0 0.4
VCG vcg 0 0.9
IREF vdd vbn 1u
XMB vbn vbn 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1

* Input: 45 nA sink, 1 pF and the AC test current, all drawn out of IN
IB in 0 45n
CIN in 0 1p
IAC in 0 dc 0 ac 1

* Block under test, follower outputs loaded with their 5 fF of wiring. The OTA
* and the pseudo-resistor's divider that follow load only the followers'
* sources, which the row at D does not see.
XCG vdd 0 in vcg vrd vbn d dl dlr cgstage
CDL dl 0 5f
CDLR dlr 0 5f

.control
save v(vdd) v(d) v(in) v(dl) v(dlr)

* Find VRD for a 0.2 V drop across Rd. A lower VRD opens Rd and lowers the drop.
echo "cgstage_zin: searching VRD for 0.2 V across Rd"
set lo = 0
set hi = 1.0
repeat 16
  let mid = ($lo + $hi) / 2
  set vrd = "$&mid"
  alter vrd dc = $vrd
  op
  let drop = v(vdd) - v(d)
  if drop > 0.2
    set hi = "$vrd"
  else
    set lo = "$vrd"
  end
  destroy all
end

* Find VCG for IN at 0.5 V
echo "cgstage_zin: searching VCG for IN at 0.5 V"
set lo = 0.5
set hi = 1.3
repeat 16
  let mid = ($lo + $hi) / 2
  set vcg = "$&mid"
  alter vcg dc = $vcg
  op
  if v(in) > 0.5
    set hi = "$vcg"
  else
    set lo = "$vcg"
  end
  destroy all
end

* Print the operating point
op
let vrd_v = $vrd
let vcg_v = $vcg
let rd_drop_v = v(vdd) - v(d)
let m1_vds_v = v(d) - v(in)
let in_v = v(in)
let dl_v = v(dl)
let dlr_dl_mv = (v(dlr) - v(dl)) * 1000
echo "cgstage_zin: operating point (V, mV)"
print vrd_v vcg_v rd_drop_v m1_vds_v in_v dl_v dlr_dl_mv

* Measure |V(D)| per ampere drawn out of IN at 5 kHz
ac lin 1 5k 5k
let zin_5k_mohm = mag(v(d)) / 1e6
echo "cgstage_zin: transresistance at 5 kHz (Mohm)"
print zin_5k_mohm
.endc
.end
