* distia pulsed light bench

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

* Photodiode under 10 nA of DC light, stepped up by 0.5 nA and then by 1 nA, 2 us edges
xdiode in 0 photodiode
iph in 0 dc 10n pwl(0 10n 200u 10n 202u 10.5n 400u 10.5n 402u 11n 600u 11n)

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

* Settle each step and take the difference over 0.5 nA
tran 0.5u 600u
meas tran v_base avg v(out) from=150u to=200u
meas tran v_half avg v(out) from=350u to=400u
meas tran v_full avg v(out) from=550u to=600u
let zt_mohm = (v_half - v_full) / 0.5e-9 / 1e6
let zt_first_mohm = (v_base - v_half) / 0.5e-9 / 1e6
print zt_mohm zt_first_mohm

else

* Sweep the supply up from 0 V and load this deck again with every node's
* voltage there as a nodeset, as the ac bench does
set warm_start
shell python3 $ROOT/benches/warm_start.py
source warm.sp
end
.endc
.end
