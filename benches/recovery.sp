* distia recovery bench

.include ../netlist/distia.spice
.include photodiode.spice

* Supply ramp from 0 V over 10 us, then points every microsecond to 60 us.
* Each point cuts the time step while the bias core starts. With the ramp's
* two points alone the transient stops with timestep too small at the core's
* degeneration node.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd}
+ 11u {vdd} 12u {vdd} 13u {vdd} 14u {vdd} 15u {vdd} 16u {vdd} 17u {vdd} 18u {vdd} 19u {vdd} 20u {vdd}
+ 21u {vdd} 22u {vdd} 23u {vdd} 24u {vdd} 25u {vdd} 26u {vdd} 27u {vdd} 28u {vdd} 29u {vdd} 30u {vdd}
+ 31u {vdd} 32u {vdd} 33u {vdd} 34u {vdd} 35u {vdd} 36u {vdd} 37u {vdd} 38u {vdd} 39u {vdd} 40u {vdd}
+ 41u {vdd} 42u {vdd} 43u {vdd} 44u {vdd} 45u {vdd} 46u {vdd} 47u {vdd} 48u {vdd} 49u {vdd} 50u {vdd}
+ 51u {vdd} 52u {vdd} 53u {vdd} 54u {vdd} 55u {vdd} 56u {vdd} 57u {vdd} 58u {vdd} 59u {vdd} 60u {vdd})
xdut vdd 0 in out settle distia

* SETTLE through 1 kOhm. The power-up follows VDD up and holds it for T_SETTLE =
* 2 ms after VDD is in range, then drops it in 10 ns. The light step runs with SETTLE low.
vsettle settle_drive 0 dc 0 pwl(0 0 10u {vdd} 2.01m {vdd} 2.01001m 0)
rsettle settle_drive settle 1k
cload out 0 2p
xdiode in 0 photodiode
iph in 0 dc 0 pulse(0 0 1 2u 2u 1 2)

* Allow 500 iterations for the first operating point and for each step of
* gmin and source stepping. With the defaults of 100 and 50,
* the operating point failed at ss_cold in most mismatch samples and fell back
* to a short transient that leaves the OTA railed.
* The tighter abstol of the transients is set after the operating points,
* which do not converge with it.
.options method=gear reltol=1e-4 gmin=1e-15 itl1=500 itl2=500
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

* Sweep the light up to 10 nA from the dark operating point, because a fresh
* operating point with light does not converge
dc iph 0 10n 1n
let out_light = v(out)[10]
let error_light = abs(v(xdut.fb)[10] - v(xdut.dl)[10])
if error_light > 0.05
  echo "recovery: the sweep to 10 nA of light failed, FB is $&error_light V from DL"
  quit 1
end
echo "$&op1.out_dark $&dc1.out_light" > finals.txt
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
.endc
.end
