* distia input noise bench

.include ../netlist/distia.spice
.include photodiode.spice

* Supply and load
vdd vdd 0 {vdd}
xdut vdd 0 in out distia
cload out 0 2p

* Photodiode and photocurrent, pulled out of IN
xdiode in 0 photodiode
iph in 0 dc 0 ac 1

* Lower gmin, because the default 1 pS is comparable with the pseudo-resistor's
* conductance at ss and 0 C and the operating point then fails.
.options method=gear reltol=1e-4 gmin=1e-15

.control
* Refer the output noise to the photocurrent source
noise v(out) iph dec 20 5 200k
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
