* distia input stage replica bench

.include photodiode.spice

* Supply and photodiode
vdd vdd 0 {vdd}
xdiode in 0 photodiode
iph in 0 dc 0

* Wire the bias and input stage as the top level does, with a meter on the sink current
xbias vdd 0 vbn vbp 0 vdd bias_gm
xinbias vdd 0 vbn vbp sink vcg vrd replica replica 0 0 vdd inbias
vsink in sink 0
vvrd vrd vrd_cg 0
xcg vdd 0 in vcg vrd_cg vbn d dl dlr cgstage

* Probe D with an AC current for its capacitance
itest 0 d dc 0 ac 0

* Load DL as the OTA's input does
cw_dl dl 0 5f

.param step=0.2n
* Lower gmin, because the default 1 pS is comparable with the pseudo-resistor's
* conductance at ss and 0 C and the operating point then fails.
* Allow 500 iterations for the first operating point and for each step of
* source stepping, and skip gmin stepping. Gmin stepping failed at ss_cold
* where source stepping converges, took most of the CPU time, and left one
* mismatch sample on the transient fallback.
.options method=gear reltol=1e-4 gmin=1e-15 itl1=500 itl2=500 gminsteps=0

.control
if $?warm_start
echo "warm start: second pass"
optran 1 0 1 100n 10u 0

* Take Rd's DC resistance and its drop in the dark
op
let rd_current = i(vsink) + 100e-12
let drop = v(vdd) - v(d)
let r_dc = drop / rd_current
set r_dc = $&r_dc
let vd = v(d)
set vd_dark = $&vd
let rd_drop_mv = drop * 1e3
let m1_vds_mv = (v(d) - v(in)) * 1e3
let vrd_mv = v(vrd) * 1e3
let in_mv = v(in) * 1e3
let dl_mv = v(dl) * 1e3
print rd_drop_mv m1_vds_mv vrd_mv in_mv dl_mv

* Read the servo's tail, its error and the gate currents into VRD
let rd_gate_na = i(vvrd) * 1e9
let replica_gate_na = @n.xinbias.xmrr.nsg13_lv_pmos[ige] * 1e9
let tail_na = @n.xinbias.xmtl10.nsg13_lv_pmos[ids] * 1e9
let tail_ratio = tail_na / (abs(rd_gate_na) + abs(replica_gate_na))
let servo_error_mv = (v(replica) - v(xinbias.ref)) * 1e3
print rd_gate_na replica_gate_na tail_na tail_ratio servo_error_mv

* Read D's capacitance from its admittance at 1 MHz
alter itest ac = 1
ac lin 1 1meg 1meg
let d_cap_ff = imag(1 / v(d)) / (2 * pi * 1e6) * 1e15
print d_cap_ff
alter itest ac = 0
op

* Take Rd's small-signal resistance from a small light step
alter @iph[dc] = 0.2e-9
op
let r_small = ($vd_dark - v(d)) / 0.2e-9
let rd_ratio = r_small / $r_dc
let rd_mohm = $r_dc / 1e6
print rd_mohm rd_ratio

* Check Rd with 10 nA of DC light
alter @iph[dc] = 10e-9
op
let m1_vds_light_mv = (v(d) - v(in)) * 1e3
let rd_drop_light_mv = (v(vdd) - v(d)) * 1e3
print m1_vds_light_mv rd_drop_light_mv

else

* Sweep the supply up from 0 V and load this deck again with every node's
* voltage there as a nodeset, as the ac bench does
set warm_start
shell python3 $ROOT/benches/warm_start.py
source warm.sp
end
.endc
.end
