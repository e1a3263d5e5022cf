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

.control
* Refer the output noise to the photocurrent source
noise v(out) iph dec 20 5 200k
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
