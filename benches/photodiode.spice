* photodiode model

* Junction capacitance and dark current of the on-chip diode, cathode to anode.
* The signal photocurrent is a separate source in each bench.
.subckt photodiode CATHODE ANODE
cjunction CATHODE ANODE 1p
idark CATHODE ANODE 100p
.ends photodiode
