* distia output swing bench

.include ../netlist/distia.spice
.include photodiode.spice

* Supply and load
vdd vdd 0 {vdd}
xdut vdd 0 in out distia
cload out 0 2p

* Photodiode and a sine photocurrent riding on a DC level equal to its amplitude
xdiode in 0 photodiode
iph in 0 dc 1e-9 ac 1 sin(1e-9 1e-9 1e3)

* Lower gmin, because the default 1 pS is comparable with the pseudo-resistor's
* conductance at ss and 0 C and the operating point then fails.
.options method=gear reltol=1e-4 gmin=1e-15
.control
* Size the sine for 320 mV peak-to-peak at OUT from the 1 kHz gain
ac lin 1 1e3 1e3
let amplitude = 0.16 / mag(v(out))
print amplitude
alter @iph[dc] = amplitude
alter @iph[sin] = [ $&amplitude $&amplitude 1e3 ]

* Run six periods and keep OUT for the last five
tran 0.5u 6m
wrdata swing.txt v(out)
.endc
.end
