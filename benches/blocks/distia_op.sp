* distia operating point and supply paths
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

* The DC light iph comes from an extra .param line, for example
* scripts/block_sim benches/blocks/distia_op.sp ss_cold ".param iph=10n".
* A default here would override it.
vdd vdd 0 dc {vdd} ac 1
xdut vdd 0 in out settle pd distia

* SETTLE held low through 1 kOhm with 10 ns edges
vsettle settle_drive 0 dc 0 pulse(0 0 0 10n 10n 1 2)
rsettle settle_drive settle 1k
cload out 0 2p

* PD held low through 1 kOhm with 10 ns edges
vpd pd_drive 0 dc 0 pulse(0 0 0 10n 10n 1 2)
rpd pd_drive pd 1k
xdiode in 0 photodiode
iph in 0 dc {iph}

* Allow 500 iterations for the first operating point and for each step of
* gmin and source stepping. With the defaults of 100 and 50,
* the operating point failed at ss_cold in most mismatch samples and fell back
* to a short transient that leaves the OTA railed.
.options method=gear reltol=1e-4 gmin=1e-15 itl1=500 itl2=500
.control
* Print the operating point
op
echo "distia_op: nodes (V) and supply current (A)"
print v(xdut.vbn) v(xdut.vbp) v(in) v(xdut.vcg) v(xdut.vrd) v(xdut.replica)
print v(xdut.d) v(xdut.dl) v(xdut.fb) v(xdut.ao) v(out) i(vdd)

* Follow the supply through the signal path at 1 kHz
ac lin 1 1e3 1e3
echo "distia_op: gain from VDD at 1 kHz"
print mag(v(xdut.d)) mag(v(xdut.dl)) mag(v(xdut.fb)) mag(v(xdut.ao)) mag(v(out))
.endc
.end
