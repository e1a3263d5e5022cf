* distia settle bench under light

.include ../netlist/distia.spice
.include photodiode.spice
.include supply_ramp.spice

* 10 nA of DC light, the top of the input range, from the start
xdut vdd 0 in out settle pd distia
cload out 0 2p
xdiode in 0 photodiode
iph in 0 dc 10n

* SETTLE through 1 kOhm. It follows VDD up and is held high for T_SETTLE = 10 ms
* after VDD is in range (10 us), then falls in 10 ns at 10.01 ms. With 2 ms,
* SINKG was still 14 mV from its level at ss_cold and OUT under light took
* 68 ms to settle.
vsettle settle_drive 0 dc 0 pwl(0 0 10u {vdd} 10.01m {vdd} 10.01001m 0)
rsettle settle_drive settle 1k

* PD held low through 1 kOhm with 10 ns edges
vpd pd_drive 0 dc 0 pulse(0 0 0 10n 10n 1 2)
rpd pd_drive pd 1k

* Skip gmin stepping, as the other benches of the whole circuit
.options method=gear reltol=1e-4 gmin=1e-15 itl1=500 itl2=500 gminsteps=0
.control
if $?warm_start
echo "warm start: second pass"
optran 1 0 1 100n 10u 0

* Go back to the default tolerances, which the power-up tightened
option abstol=1e-12 chgtol=1e-14

* Read the final level under light from the operating point
let vsupply = @vdd[dc]
set supply = $&vsupply
op
let out_final = v(out)
let fb_dl_mv = (v(xdut.fb) - v(xdut.dl)) * 1e3
print fb_dl_mv

* Refuse an operating point with FB away from DL
if abs(fb_dl_mv) > 50
  echo "settle_light: the operating point failed, FB is $&fb_dl_mv mV from DL"
  quit 1
end
echo "$&out_final 10.01e-3" > settle_finals.txt

else

* Run the power-up first, from 0 V. With the warm start's nodesets in the
* deck, a transient with uic starts from them and not from 0 V.
let vsupply = @vdd[dc]
set supply = $&vsupply

* Power up from 0 V with SETTLE held, as the dark settle bench
option abstol=1e-14 chgtol=1e-16
tran 0.1u 100m 0 10u uic
wrdata settle_out.txt v(out)
wrdata settle_fast.txt v(xdut.fast)
echo "$supply" > settle_supply.txt

* Sweep the supply up from 0 V and load this deck again with every node's
* voltage there as a nodeset, as the ac bench does
set warm_start
shell python3 $ROOT/benches/warm_start.py
source warm.sp
end
.endc
.end
