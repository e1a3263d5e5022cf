* distia swing at a chosen output amplitude
.include ../../build/cells/bias_gm.spice
.include ../../build/cells/inbias.spice
.include ../../build/cells/cgstage.spice
.include ../../build/cells/ota.spice
.include ../../build/cells/capfb.spice
.include ../../build/cells/pseudores.spice
.include ../../build/cells/buffer.spice
.include ../../build/cells/settle.spice
.include ../../netlist/distia.spice
.include ../photodiode.spice

* The output peak comes from an extra .param line, for example
* scripts/block_sim benches/blocks/swing_sweep.sp tt_low ".param peak=0.2".
vdd vdd 0 {vdd}
xdut vdd 0 in out settle pd distia

* SETTLE held low through 1 kOhm with 10 ns edges
vsettle settle_drive 0 dc 0 pulse(0 0 0 10n 10n 1 2)
rsettle settle_drive settle 1k
cload out 0 2p

* PD held low through 1 kOhm with 10 ns edges
vpd pd_drive 0 dc 0 pulse(0 0 0 10n 10n 1 2)
rpd pd_drive pd 1k
xdiode in 0 photodiode
iph in 0 dc 1e-9 ac 1 sin(1e-9 1e-9 1e3)
vpeak peakref 0 {peak}

* Allow 500 iterations for the first operating point and for each step of
* gmin and source stepping. With the defaults of 100 and 50,
* the operating point failed at ss_cold in most mismatch samples and fell back
* to a short transient that leaves the OTA railed.
.options method=gear reltol=1e-4 gmin=1e-15 itl1=500 itl2=500
.control
* Size the sine for the chosen peak at OUT from the 1 kHz gain
op
let target = v(peakref)
ac lin 1 1e3 1e3
let amplitude = op1.target / mag(v(out))
alter @iph[dc] = amplitude
alter @iph[sin] = [ $&amplitude $&amplitude 1e3 ]

* Settle under the sine as the swing bench does, then keep five periods
tran 10u 86m 0 10u
wrdata swing.txt v(out)
.endc
.end
