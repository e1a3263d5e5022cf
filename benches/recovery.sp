* distia recovery bench

.include ../netlist/distia.spice
.include photodiode.spice

* Supply ramp from 0 V over 10 us, load and photodiode
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xdut vdd 0 in out settle distia

* SETTLE through 1 kOhm. The power-up follows VDD up and holds it for T_SETTLE =
* 2 ms after VDD is in range, then drops it in 10 ns. The light step runs with SETTLE low.
vsettle settle_drive 0 dc 0 pwl(0 0 10u {vdd} 2.01m {vdd} 2.01001m 0)
rsettle settle_drive settle 1k
cload out 0 2p
xdiode in 0 photodiode
iph in 0 dc 0 pulse(0 0 1 2u 2u 1 2)

* Allow 500 iterations a step in gmin and source stepping. With the default 50,
* the operating point failed at ss_cold in most mismatch samples and fell back
* to a short transient that leaves the OTA railed.
* The tighter abstol of the transients is set after the operating points,
* which do not converge with it.
.options method=gear reltol=1e-4 gmin=1e-15 itl2=500
.control
* Read the settled output in the dark and with 10 nA of light, and refuse an
* operating point that fell back to a transient one
op
let out_dark = v(out)
let error_dark = abs(v(xdut.fb) - v(xdut.dl))
if error_dark > 0.05
  echo "recovery: the operating point in the dark failed, FB is $&error_dark V from DL"
  quit 1
end
alter @iph[dc] = 10e-9
op
let out_light = v(out)
let error_light = abs(v(xdut.fb) - v(xdut.dl))
if error_light > 0.05
  echo "recovery: the operating point with light failed, FB is $&error_light V from DL"
  quit 1
end
alter @iph[dc] = 0
echo "$&op1.out_dark $&op2.out_light" > finals.txt
echo "$&op1.v(vdd)" > supply.txt

* Power up from 0 V with SETTLE held. The slowest pole, the pseudo-resistor
* with C1, is near 20 ms, and 200 ms holds several of it. A 10 us step limit
* avoids the timestep failures of rail to rail transients at ss_cold.
option abstol=1e-14 chgtol=1e-16
tran 0.1u 200m 0 10u uic
wrdata recovery_power.txt v(out)
wrdata recovery_power_fast.txt v(xdut.fast)

* Step the light from 0 to 10 nA at 1 ms, from the operating point
alter @vdd[pwl] = [ 0 $&op1.v(vdd) 1 $&op1.v(vdd) ]
alter @iph[pulse] = [ 0 10n 1m 2u 2u 1 2 ]
alter @vsettle[pwl] = [ 0 0 1 0 ]
tran 10u 200m 0 10u
wrdata recovery_light.txt v(out)
wrdata recovery_light_fast.txt v(xdut.fast)
let detector = v(xdut.xsettle.low_trip) + v(xdut.xsettle.high_trip)
wrdata recovery_light_detector.txt detector
.endc
.end
