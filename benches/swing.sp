* distia output swing bench

.include ../netlist/distia.spice
.include photodiode.spice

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

* Photodiode and a sine photocurrent riding on a DC level equal to its amplitude
xdiode in 0 photodiode
iph in 0 dc 1e-9 ac 1 sin(1e-9 1e-9 1e3)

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

* Size the sine for 320 mV peak-to-peak at OUT from the 1 kHz gain
ac lin 1 1e3 1e3
let amplitude = 0.16 / mag(v(out))
print amplitude
alter @iph[dc] = amplitude
alter @iph[sin] = [ $&amplitude $&amplitude 1e3 ]

* Read AO's level at the operating point
op
let ao_op = v(xdut.ao)
set ao_op = $&ao_op

* Let the pseudo-resistor's loop settle under the sine for four of its
* slowest time constants, then keep OUT for the last five periods. A 10 us
* step keeps 100 points a period, which the THD needs.
tran 10u 86m 0 10u
meas tran ao_mean avg v(xdut.ao) from=81m to=86m
let ao_shift_mv = (ao_mean - $ao_op) * 1e3
print ao_shift_mv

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
