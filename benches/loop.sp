* distia loop gain bench

.include photodiode.spice

* Supply, photodiode and load
vdd vdd 0 {vdd}
xdiode in 0 photodiode
iph in 0 dc 0
cload out 0 2p

* SETTLE through 1 kOhm, low for the first sweeps and high for the last
vsettle settle_drive 0 dc 0 pulse(0 0 0 10n 10n 1 2)
rsettle settle_drive settle 1k

* PD held low through 1 kOhm with 10 ns edges
vpd pd_drive 0 dc 0 pulse(0 0 0 10n 10n 1 2)
rpd pd_drive pd 1k

* Wire the leaves as the top level does, with each loop broken at a MOS gate.
* A 1e15 H inductor closes the loop at DC, so the operating point is unchanged,
* and the AC test source drives the gate through 1 F. The inductor must stay
* open against FB's impedance, which is near 100 GOhm at 0.1 Hz at ss and 0 C.
xbias vdd 0 vbn vbp off on bias_gm
xinbias vdd 0 vbn vbp in vcg vrd replica sense bypass off on inbias
xcg vdd 0 in vcg vrd vbn d dl dlr cgstage
xota vdd 0 dl inn ao vbn stage1 ota
xcap vdd 0 ao fb capfb
xpseudo vdd 0 vbp ao fb dlr fast on off pseudores
xsettle vdd 0 settle pd fast bypass on off stage1 vbp settle
xbuf vdd 0 ao out vbn off buffer

* Servo loop break, REPLICA to SENSE
lservo replica sense 1e15
cservo sense inject_servo 1
vservo inject_servo 0 dc 0 ac 0

* OTA loop break, FB to INN, with a meter for the DC current into INN
vleak fb leak 0
lota leak inn 1e15
cota inn inject_ota 1
vota inject_ota 0 dc 0 ac 1

* Wire loads of the top level
cw_vbn vbn 0 20f
cw_vbp vbp vdd 10f
cw_vcg vcg 0 5f
cw_vrd vrd vdd 5f
cw_in in 0 10f
cw_dl dl 0 5f
cw_dlr dlr 0 5f
cw_fb fb 0 10f
cw_ao ao 0 8f
cw_out out 0 10f
cw_settle settle 0 5f
cw_pd pd 0 5f
cw_off off 0 20f
cw_on on 0 10f
cw_fast fast 0 20f
cw_bypass bypass 0 10f
cw_stage1 stage1 0 3f

* Lower gmin, because the default 1 pS is comparable with the pseudo-resistor's
* conductance at ss and 0 C and the operating point then fails.
* Allow 500 iterations for the first operating point and for each step of
* source stepping, and skip gmin stepping. Gmin stepping failed at ss_cold
* where source stepping converges, took most of the CPU time, and left one
* mismatch sample on the transient fallback.
.options method=gear reltol=1e-4 gmin=1e-15 itl1=500 itl2=500 gminsteps=0
.control
if $?settle_high

* Hold SETTLE high, from nodesets taken with SETTLE high, and break the OTA
* loop again. Nodesets taken with SETTLE low sent this operating point to NaN.
echo "warm start: second pass"
optran 1 0 1 100n 10u 0
let vsupply = @vdd[dc]
set supply = $&vsupply
alter @vsettle[dc] = $supply
alter @vsettle[pulse] = [ $supply $supply 0 10n 10n 1 2 ]
ac dec 40 0.1 100meg
let loop_ota_settle = -v(fb) / v(inn)
wrdata loop_ota_settle.txt loop_ota_settle

* Check that FAST is high with SETTLE high
reset
alter @vsettle[dc] = $supply
alter @vsettle[pulse] = [ $supply $supply 0 10n 10n 1 2 ]
op
let fast_v = v(fast)
print fast_v

else
if $?warm_start
echo "warm start: second pass"
optran 1 0 1 100n 10u 0

* Read the DC current into the OTA's FB input
op
let fb_leak_pa = abs(i(vleak)) * 1e12
let ao_fb_mv = (v(ao) - v(fb)) * 1e3
print fb_leak_pa ao_fb_mv

* Break the OTA loop. Each analysis starts from a reset circuit, because an
* operating point solved from the previous one failed at ss_cold where a fresh
* one converges.
reset
ac dec 40 0.1 100meg
let loop_ota = -v(fb) / v(inn)
wrdata loop_ota.txt loop_ota

* Break the servo loop
reset
alter @vota[acmag] = 0
alter @vservo[acmag] = 1
ac dec 40 1e-4 100meg
let loop_servo = -v(replica) / v(sense)
wrdata loop_servo.txt loop_servo

* Sweep the supply again with SETTLE high and load this deck a third time
reset
set settle_high
shell python3 $ROOT/benches/warm_start.py run.sp settle_high
source warm.sp

else

* Sweep the supply up from 0 V and load this deck again with every node's
* voltage there as a nodeset, as the ac bench does
set warm_start
shell python3 $ROOT/benches/warm_start.py
source warm.sp
end
end
.endc
.end
