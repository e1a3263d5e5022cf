* distia power-down bench

.include ../netlist/distia.spice
.include photodiode.spice
.include supply_ramp.spice

* Dark photodiode and the 2 pF load
xdut vdd 0 in out settle pd distia
cload out 0 2p
xdiode in 0 photodiode
iph in 0 dc 0

* The run powers up with SETTLE held 10 ms, enters power-down from operation
* at 80 ms and wakes at 100 ms. SETTLE rises again 10 us before PD falls and
* is held 10 ms after it, as at power-up, then falls at 110.01 ms. Both pins
* go through 1 kOhm with 10 ns edges.
vpd pd_drive 0 dc 0 pwl(0 0 80m 0 80.00001m {vdd} 100m {vdd} 100.00001m 0)
rpd pd_drive pd 1k
vsettle settle_drive 0 dc 0 pwl(0 0 10u {vdd} 10.01m {vdd} 10.01001m 0
+ 99.99m 0 99.99001m {vdd} 110.01m {vdd} 110.01001m 0)
rsettle settle_drive settle 1k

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
  echo "power_down: the operating point failed, FB is $&fb_dl_mv mV from DL"
  quit 1
end
echo "$&out_final 110.01e-3" > power_down_finals.txt

else

* Run the power-up first, from 0 V. With the warm start's nodesets in the
* deck, a transient with uic starts from them and not from 0 V.
let vsupply = @vdd[dc]
set supply = $&vsupply

* Power up from 0 V, so the transient needs no operating point of its own,
* which would fall back to a transient one at ss_cold with the tighter
* abstol. A 10 us step limit avoids the timestep failures of rail to rail
* transients at ss_cold.
option abstol=1e-14 chgtol=1e-16
tran 0.1u 210m 0 10u uic

* Read the supply current and OUT over the last millisecond but one of power-down
meas tran supply_average avg i(vdd) from=98m to=99m
meas tran out_average avg v(out) from=98m to=99m
let pd_supply_na = -supply_average * 1e9
let pd_out_mv = out_average * 1e3
print pd_supply_na pd_out_mv

* Show that the bias core started again after the wake-up
meas tran wake_vbn find v(xdut.vbn) at=209m
wrdata power_down_out.txt v(out)

* Sweep the supply up from 0 V and load this deck again with every node's
* voltage there as a nodeset, as the ac bench does
set warm_start
shell python3 $ROOT/benches/warm_start.py
source warm.sp
end
.endc
.end
