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
* gmin and source stepping. With the defaults of 100 and 50,
* the operating point failed at ss_cold in most mismatch samples and fell back
* to a short transient that leaves the OTA railed.
.options method=gear reltol=1e-4 gmin=1e-15 itl1=500 itl2=500
.control
* Sweep in the dark
ac dec 40 1 10meg
wrdata ac_dark.txt v(out)

* Sweep with 10 nA of DC light
alter @iph[dc] = 10e-9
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
.endc
.end
