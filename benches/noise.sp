* distia input noise bench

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

* Check the operating point
op
let fb_dl_mv = (v(xdut.fb) - v(xdut.dl)) * 1e3
print fb_dl_mv
if abs(fb_dl_mv) > 50
  echo "noise: the operating point failed, FB is $&fb_dl_mv mV from DL"
  quit 1
end

* Refer the output noise to the photocurrent source
noise v(out) iph dec 20 5 200k
setplot noise1
wrdata noise.txt inoise_spectrum

* Split the output noise at 100 Hz, 1 kHz and 5 kHz among the devices
set filetype=ascii
noise v(out) iph lin 1 100 100 1
write noise_100.raw all
noise v(out) iph lin 1 1k 1k 1
write noise_1k.raw all
noise v(out) iph lin 1 5k 5k 1
write noise_5k.raw all

else

* Sweep the supply up from 0 V and load this deck again with every node's
* voltage there as a nodeset, as the ac bench does
set warm_start
shell python3 $ROOT/benches/warm_start.py
source warm.sp
end
.endc
.end
