* distia recovery bench

.include ../netlist/distia.spice
.include photodiode.spice
.include supply_ramp.spice

xdut vdd 0 in out settle pd distia

* SETTLE through 1 kOhm. The power-up follows VDD up and holds it for T_SETTLE =
* 10 ms after VDD is in range, then drops it in 10 ns. The light step runs with SETTLE low.
vsettle settle_drive 0 dc 0 pwl(0 0 10u {vdd} 10.01m {vdd} 10.01001m 0)
rsettle settle_drive settle 1k
cload out 0 2p

* PD held low through 1 kOhm with 10 ns edges
vpd pd_drive 0 dc 0 pulse(0 0 0 10n 10n 1 2)
rpd pd_drive pd 1k
xdiode in 0 photodiode
iph in 0 dc 0 pulse(0 0 1 2u 2u 1 2)

* Allow 500 iterations for the first operating point and for each step of
* source stepping, and skip gmin stepping. Gmin stepping failed at ss_cold
* where source stepping converges, took most of the CPU time, and left one
* mismatch sample on the transient fallback.
* The tighter abstol of the transients is set after the operating points,
* which do not converge with it.
.options method=gear reltol=1e-4 gmin=1e-15 itl1=500 itl2=500 gminsteps=0
.control
if $?warm_start
echo "warm start: second pass"
optran 1 0 1 100n 10u 0

* Go back to the default tolerances, which the power-up tightened
option abstol=1e-12 chgtol=1e-14

* Read the settled output in the dark, and refuse an operating point with
* FB away from DL
let vsupply = @vdd[dc]
set supply = $&vsupply
op
let out_dark = v(out)
let error_dark = abs(v(xdut.fb) - v(xdut.dl))
set out_dark = $&out_dark
if error_dark > 0.05
  echo "recovery: the operating point in the dark failed, FB is $&error_dark V from DL"
  quit 1
end

* Read it with 10 nA of light
alter @iph[dc] = 10e-9
op
let out_light = v(out)
let error_light = abs(v(xdut.fb) - v(xdut.dl))
alter @iph[dc] = 0
if error_light > 0.05
  echo "recovery: the operating point with light failed, FB is $&error_light V from DL"
  quit 1
end
echo "$out_dark $&out_light" > finals.txt
echo "$supply" > supply.txt

* Step the light from 0 to 10 nA at 1 ms, from the operating point
alter @vdd[pwl] = [ 0 $supply 1 $supply ]
alter @iph[pulse] = [ 0 10n 1m 2u 2u 1 2 ]
alter @vsettle[pwl] = [ 0 0 1 0 ]

* Go back to the default abstol, because this transient starts from an
* operating point, which fell back to a transient one at ss_cold with the
* tighter abstol. A scratch copy read the same light_ms with either at tt and
* ss_cold.
option abstol=1e-12
tran 10u 200m 0 10u
wrdata recovery_light.txt v(out)

else

* Run the power-up first, from 0 V. With the warm start's nodesets in the
* deck, a transient with uic starts from them and not from 0 V.
let vsupply = @vdd[dc]
set supply = $&vsupply

* Power up from 0 V with SETTLE held. The slowest pole, the pseudo-resistor
* with C1, is near 20 ms, and 200 ms holds several of it. A 10 us step limit
* avoids the timestep failures of rail to rail transients at ss_cold.
option abstol=1e-14 chgtol=1e-16
tran 0.1u 200m 0 10u uic
wrdata recovery_power.txt v(out)
wrdata recovery_power_fast.txt v(xdut.fast)

* Sweep the supply up from 0 V and load this deck again with every node's
* voltage there as a nodeset, as the ac bench does
set warm_start
shell python3 $ROOT/benches/warm_start.py
source warm.sp
end
.endc
.end
