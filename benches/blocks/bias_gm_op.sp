* bias_gm operating point

* Include the netlisted schematic
.include ../../build/cells/bias_gm.spice

* Supply the core alone, and the loads from a separate source
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
Xbias vdd 0 vbn vbp 0 vdd bias_gm

* Load each line with the gates of 20 units
XLOADN vddl vbn 0 0 sg13_lv_nmos w=20u l=4u ng=1 m=1
XLOADP 0 vbp vddl vddl sg13_lv_pmos w=40u l=4u ng=1 m=1

* Copy each unit into a drain held at half the supply
VCOPYN copyn 0 {vdd/2}
XCOPYN copyn vbn 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
VCOPYP copyp 0 {vdd/2}
XCOPYP copyp vbp vddl vddl sg13_lv_pmos w=2u l=4u ng=1 m=1


.control
op

* Report the core
let resistance = v(xbias.degen) / @n.xbias.xmdegen4.nsg13_lv_nmos[ids]
let core_ua = v(xbias.degen) / resistance * 1e6
let supply_ua = -i(vdd) * 1e6
let startup_ua = @n.xbias.xmpullup.nsg13_lv_pmos[ids] * 1e6
let ndiode_ua = @n.xbias.xmndiode1.nsg13_lv_nmos[ids] * 1e6
let pdiode_ua = @n.xbias.xmpdiode4.nsg13_lv_pmos[ids] * 1e6
let copyn_ua = -i(vcopyn) * 1e6
let copyp_ua = i(vcopyp) * 1e6
echo op: degen_v $&v(xbias.degen) resistance_ohm $&resistance core_ua $&core_ua
echo op: vbn_v $&v(vbn) vbp_v $&v(vbp) start_v $&v(xbias.start)
echo op: ndiode_ua $&ndiode_ua pdiode_ua $&pdiode_ua
echo op: copyn_ua $&copyn_ua copyp_ua $&copyp_ua at half supply
echo op: supply_ua $&supply_ua startup_ua $&startup_ua
.endc
.end
