* distia start-up bench

.include ../netlist/distia.spice
.include photodiode.spice

* Supply ramp from 0 V. The DC value serves the operating point, the ramp the transient.
.param tramp=1e-3
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xdut vdd 0 in out settle pd distia

* SETTLE held low through 1 kOhm with 10 ns edges
vsettle settle_drive 0 dc 0 pulse(0 0 0 10n 10n 1 2)
rsettle settle_drive settle 1k
cload out 0 2p

* PD held low through 1 kOhm with 10 ns edges
vpd pd_drive 0 dc 0 pulse(0 0 0 10n 10n 1 2)
rpd pd_drive pd 1k
xdiode in 0 photodiode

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

* Take the running core's level from the operating point
op
let degen_op = v(xdut.xbias.degen)
print degen_op
set degen_op = $&degen_op

* Go back to the first pass's power-up
setplot tran1

* Find the last time the core current leaves the 10 % band after 90 % of the supply
let t90 = 0.9 * $tramp
let t_low = t90
let t_high = t90
let upper = 1.1 * $degen_op
let lower = 0.9 * $degen_op
meas tran t_low when v(xdut.xbias.degen)=$&lower cross=last
meas tran t_high when v(xdut.xbias.degen)=$&upper cross=last
let settle = t_low
if t_high > t_low
  let settle = t_high
end
let settle = settle - t90
if settle < 0
  let settle = 0
end

* Judge the end against the operating point and the floor, half of the 0.1 V design level.
* A dead core reads the run's length.
let window = $run_end - 50e-6
meas tran degen_end avg v(xdut.xbias.degen) from=$&window to=$run_end
if degen_end < 0.05
  let settle = $run_end - t90
end
if abs(degen_end / $degen_op - 1) > 0.1
  let settle = $run_end - t90
end
let bias_us = settle * 1e6
print bias_us degen_end

else

* Ramp the supply from 0 V and run to tramp + 1 ms. This runs first, because
* with the warm start's nodesets in the deck a transient with uic starts from
* them and not from 0 V.
let ramp = @vdd[pwl]
let tramp = ramp[2]
let run_end = tramp + 1e-3
let step = tramp / 200
if step > 1e-6
  let step = 1e-6
end
set tramp = $&tramp
set run_end = $&run_end

* Hold the step under 100 ns. A 5 ns limit over the whole millisecond made the
* 1 us ramp's run take 15 minutes, and a 1 us limit stopped the run at ss_cold
* with a time step too small near 3 us, where the core starts.
tran $&step $&run_end 0 100n uic

* Sweep the supply up from 0 V and load this deck again with every node's
* voltage there as a nodeset, as the ac bench does
set warm_start
shell python3 $ROOT/benches/warm_start.py
source warm.sp
end
.endc
.end
