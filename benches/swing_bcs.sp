* distia output swing under DC light with bcs passives

.include ../netlist/distia.spice
.include photodiode.spice

* Put the passives at their bcs corner whatever corner the run names. The
* sign-off corners pair slow MOS with wcs passives only, and slow MOS with
* bcs passives places OUT lowest, because the lower rppd raises the bias
* currents. These lines follow the kit's model sections, so they win.
.param rsh_rppd = 234.0
.param cap_carea = 1.35e-15
.param cap_cpara = 0.9

* Supply and load
vdd vdd 0 {vdd}
xdut vdd 0 in out settle pd distia

* SETTLE held low through 1 kOhm with 10 ns edges
vsettle settle_drive 0 dc 0 pulse(0 0 0 10n 10n 1 2)
rsettle settle_drive settle 1k
cload out 0 2p

* PD held low through 1 kOhm with 10 ns edges
vpd pd_drive 0 dc 0 pulse(0 0 0 10n 10n 1 2)
rpd pd_drive pd 1k

* Photodiode and a sine photocurrent on 10 nA of DC light, the top of IN's range
xdiode in 0 photodiode
iph in 0 dc 10n ac 1 sin(10n 1n 1e3)

* Options as in the swing bench
.options method=gear reltol=1e-4 gmin=1e-15 itl1=500 itl2=500 gminsteps=0
.control
if $?warm_start
echo "warm start: second pass"
optran 1 0 1 100n 10u 0

* Read the supply current and OUT at the operating point
op
let idd_op_ua = -i(vdd) * 1e6
let out_op_mv = v(out) * 1e3
print idd_op_ua out_op_mv

* Size the sine for 320 mV peak-to-peak at OUT from the 1 kHz gain
ac lin 1 1e3 1e3
let amplitude = 0.16 / mag(v(out))
print amplitude
alter @iph[sin] = [ 10e-9 $&amplitude 1e3 ]

* Settle and keep OUT as the swing bench does
tran 10u 86m 0 10u
linearize v(out)
wrdata swing.txt v(out)

else

* Sweep the supply up from 0 V and load this deck again with every node's
* voltage there as a nodeset, as the ac bench does
set warm_start
shell python3 $ROOT/benches/warm_start.py
source warm.sp
end
.endc
.end
