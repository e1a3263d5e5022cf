* distia settle bench

.include ../netlist/distia.spice
.include photodiode.spice
.include supply_ramp.spice

xdut vdd 0 in out settle pd distia
cload out 0 2p
xdiode in 0 photodiode
iph in 0 dc 0

* SETTLE through 1 kOhm. It follows VDD up and is held high for T_SETTLE = 10 ms
* after VDD is in range (10 us), then falls in 10 ns at 10.01 ms. With 2 ms,
* SINKG was still 14 mV from its level at ss_cold and OUT under light took
* 68 ms to settle.
vsettle settle_drive 0 dc 0 pwl(0 0 10u {vdd} 10.01m {vdd} 10.01001m 0)
rsettle settle_drive settle 1k

* PD held low through 1 kOhm with 10 ns edges
vpd pd_drive 0 dc 0 pulse(0 0 0 10n 10n 1 2)
rpd pd_drive pd 1k

* Allow 500 iterations for the operating point and for each step of source
* stepping, and skip gmin stepping, as the other benches of the whole
* circuit. The power-up tightens abstol only for its own transient, because
* an operating point did not converge with it.
.options method=gear reltol=1e-4 gmin=1e-15 itl1=500 itl2=500 gminsteps=0
.control
if $?warm_start
echo "warm start: second pass"
optran 1 0 1 100n 10u 0

* Go back to the default tolerances, which the power-up tightened
option abstol=1e-12 chgtol=1e-14

* Read the final level from the operating point
let vsupply = @vdd[dc]
set supply = $&vsupply
op
let out_final = v(out)
let fb_dl_mv = (v(xdut.fb) - v(xdut.dl)) * 1e3
print fb_dl_mv

* Refuse an operating point with FB away from DL
if abs(fb_dl_mv) > 50
  echo "settle: the operating point failed, FB is $&fb_dl_mv mV from DL"
  quit 1
end
echo "$&out_final 10.01e-3" > settle_finals.txt

* Check that the delay's timing node sits at VDD with SETTLE low
let timing_v = v(xdut.xsettle.timing)
print timing_v

else

* Run the power-up first, from 0 V. With the warm start's nodesets in the
* deck, a transient with uic starts from them and not from 0 V.
let vsupply = @vdd[dc]
set supply = $&vsupply

* Power up from 0 V with SETTLE held. A 10 us step limit avoids the timestep
* failures of rail to rail transients at ss_cold, and 100 ms bounds the run.
option abstol=1e-14 chgtol=1e-16
save v(out) v(xdut.fast) @n.xdut.xsettle.xmtiming.nsg13_lv_pmos[ids]
+ @n.xdut.xsettle.xmswitch1.nsg13_lv_nmos[ids]
tran 0.1u 100m 0 10u uic
wrdata settle_out.txt v(out)
wrdata settle_fast.txt v(xdut.fast)

* Average the timing current and the reset switch's leakage over the first
* 3.5 ms of the delay, which lasts at least 4 ms at every corner
meas tran timing_average avg @n.xdut.xsettle.xmtiming.nsg13_lv_pmos[ids] from=10.1m to=13.6m
meas tran leak_average avg @n.xdut.xsettle.xmswitch1.nsg13_lv_nmos[ids] from=10.1m to=13.6m
let timing_na = abs(timing_average) * 1e9
let reset_leak_na = abs(leak_average) * 1e9
let timing_over_leak = timing_na / reset_leak_na
print timing_na reset_leak_na timing_over_leak
echo "$supply" > settle_supply.txt

* Sweep the supply up from 0 V and load this deck again with every node's
* voltage there as a nodeset, as the ac bench does
set warm_start
shell python3 $ROOT/benches/warm_start.py
source warm.sp
end
.endc
.end
