* model deck: the whole circuit on transistors

* The top level as the ac and noise benches drive it
vdd vdd 0 {vdd}
xdut vdd 0 in out settle pd distia

* SETTLE held low through 1 kOhm with 10 ns edges
vsettle settle_drive 0 dc 0 pulse(0 0 0 10n 10n 1 2)
rsettle settle_drive settle 1k
cload out 0 2p

* PD held low through 1 kOhm with 10 ns edges
vpd pd_drive 0 dc 0 pulse(0 0 0 10n 10n 1 2)
rpd pd_drive pd 1k
cpd in 0 1p
idark in 0 100p
iph in 0 dc 0 ac 1

* Skip gmin stepping, as the benches of the whole circuit do
.options method=gear reltol=1e-4 gmin=1e-15 itl1=500 itl2=500 gminsteps=0
.control
if $?warm_start
echo "warm start: second pass"
optran 1 0 1 100n 10u 0

* Print the levels the block decks start from
op
let ao_v = v(xdut.ao)
print ao_v

* Write Zt against frequency. Each analysis starts from a reset circuit and
* its nodesets, because a noise analysis after the ac one fell back at
* ss_cold where a fresh one converges.
reset
ac dec 40 1 10meg
wrdata circuit_ac.txt v(out)

* Read the input noise at 5 kHz and write its spectrum
reset
noise v(out) iph dec 10 5 200k
setplot noise1
wrdata circuit_noise.txt inoise_spectrum

else

* Sweep the supply up from 0 V and load this deck again with every node's
* voltage there as a nodeset, as the benches of the whole circuit do
set warm_start
shell python3 $ROOT/benches/warm_start.py model_circuit.sp
source warm.sp
end
.endc
.end
