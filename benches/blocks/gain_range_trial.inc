* Second gain range trial circuit

* The trial replaces capfb by a lumped copy in which MOVED of the 88 C2 units
* on VDD hang from a node CS instead. A PMOS ties CS to VDD in the high range,
* and a transmission gate ties it to AO in the low range, where those units
* join C1. scripts/gain_range_trial runs it for several MOVED at 1.08 V. The
* product is left as it is. gain_range_trial.sp and gain_range_warm.sp share
* this circuit.
.include ../../build/cells/bias_gm.spice
.include ../../build/cells/inbias.spice
.include ../../build/cells/cgstage.spice
.include ../../build/cells/ota.spice
.include ../../build/cells/pseudores.spice
.include ../../build/cells/buffer.spice
.include ../../build/cells/settle.spice
.include ../../netlist/distia.spice
.include ../photodiode.spice

* MOVED and LOW come from extra .param lines of scripts/block_sim
.subckt capfb VDD VSS AO FB
xc1 AO FB cap_cmim w=12.9e-6 l=12.9e-6 m=4
xc2vdd VDD FB cap_cmim w=12.9e-6 l=12.9e-6 m={88-moved}
xc2vss VSS FB cap_cmim w=12.9e-6 l=12.9e-6 m=8
xcmoved CS FB cap_cmim w=12.9e-6 l=12.9e-6 m={moved}

* Range switches, driven from ideal levels in this trial
vlow on_low VSS {low*vdd}
vhigh on_high VSS {(1-low)*vdd}
xtgn CS on_low AO VSS sg13_lv_nmos w=1u l=0.13u
xtgp CS on_high AO VDD sg13_lv_pmos w=2u l=0.13u
xhigh CS on_low VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends

* Supply, load, SETTLE and PD held low through 1 kOhm
vdd vdd 0 dc {vdd} ac 0
xdut vdd 0 in out settle pd distia
vsettle settle_drive 0 dc 0 pulse(0 0 0 10n 10n 1 2)
rsettle settle_drive settle 1k
vpd pd_drive 0 dc 0 pulse(0 0 0 10n 10n 1 2)
rpd pd_drive pd 1k
cload out 0 2p
xdiode in 0 photodiode
iph in 0 dc 1e-9 ac 1 sin(1e-9 1e-9 1e3)

.options method=gear reltol=1e-4 gmin=1e-15 itl1=500 itl2=500
