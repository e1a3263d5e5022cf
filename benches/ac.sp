* distia transimpedance bench

.include ../netlist/distia.spice
.include photodiode.spice

* Supply and load
vdd vdd 0 dc {vdd} ac 0
xdut vdd 0 in out settle pd distia

* SETTLE held low through 1 kOhm with 10 ns edges
vsettle settle_drive 0 dc 0 pulse(0 0 0 10n 10n 1 2)
rsettle settle_drive settle 1k
cload out 0 2p

* PD held low through 1 kOhm with 10 ns edges
vpd pd_drive 0 dc 0 pulse(0 0 0 10n 10n 1 2)
rpd pd_drive pd 1k

* Photodiode and photocurrent, pulled out of IN
xdiode in 0 photodiode
iph in 0 dc 0 ac 1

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

* Check the operating point in the dark
op
let fb_dl_mv = (v(xdut.fb) - v(xdut.dl)) * 1e3
print fb_dl_mv
if abs(fb_dl_mv) > 50
  echo "ac: the operating point failed, FB is $&fb_dl_mv mV from DL"
  quit 1
end

* Sweep in the dark
ac dec 40 1 10meg
wrdata ac_dark.txt v(out)

* Check the operating point with 10 nA of DC light
alter @iph[dc] = 10e-9
op
let fb_dl_light_mv = (v(xdut.fb) - v(xdut.dl)) * 1e3
print fb_dl_light_mv
if abs(fb_dl_light_mv) > 50
  echo "ac: the operating point with light failed, FB is $&fb_dl_light_mv mV from DL"
  quit 1
end

* Sweep with 10 nA of DC light
ac dec 40 1 10meg
wrdata ac_light.txt v(out)

* Measure the worst gain from VDD to OUT from 100 Hz to 10 kHz. Rd's servo
* and the bias filters act below 1 kHz, so the gain peaks low in the band.
alter @iph[dc] = 0
alter @iph[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 100 10k
let vdd_gain = vecmax(mag(v(out)))
let vdd_gain_1k = mag(v(out)[20])
print vdd_gain vdd_gain_1k

else

* Sweep the supply up from 0 V in an ngspice of its own, each point from the
* last, and load this deck again with every node's voltage at the top as a
* nodeset (benches/warm_start.py). Once the release delay was in the circuit,
* a cold operating point at ss_cold fell back to a transient one here.
set warm_start
shell python3 $ROOT/benches/warm_start.py
source warm.sp
end
.endc
.end
