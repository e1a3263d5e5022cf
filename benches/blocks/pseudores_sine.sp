* pseudores mean current under a sine
.include ../../build/cells/pseudores.spice
.options gmin=1e-15 abstol=1e-16 reltol=1e-5 method=gear

* The offset v0 and the sine's peak come from extra .param lines, for example
* scripts/block_sim benches/blocks/pseudores_sine.sp ss_cold ".param v0=0.15 peak=0.18".
* A default here would override them.

* Drive A with the DC offset and the signal, hold B at ground
VA a 0 dc {v0} ac 1 sin({v0} {peak} 1k)
XP a 0 pseudores

.control
* Read the DC current and the incremental resistance at the offset
op
let v0 = v(a)
let i0 = -i(VA)
ac lin 1 1m 1m
let rsmall = 1 / real(-i(VA))

* Average the current over the last five periods
tran 2u 10m
let ia = -i(VA)
meas tran imean avg ia from=5m to=10m
let shift_mv = (imean - op1.i0) * ac1.rsmall * 1e3
echo "pseudores_sine: offset v0 (V), dc current (pA), resistance (GOhm)"
print op1.v0 op1.i0*1e12 ac1.rsmall/1e9
echo "pseudores_sine: mean current under the sine (pA) and the offset change that cancels it (mV)"
print imean*1e12 shift_mv
.endc
.end
