* settle delay bench

* Include the netlisted cells
.include ../../build/cells/bias_gm.spice
.include ../../build/cells/settle.spice

* Supply the bias core and the settle cell, wired as in the top level
VDD vdd 0 {vdd}
xbias vdd 0 vbn vbp off on bias_gm
xsettle vdd 0 settle pd fast bypass on off stage1 vbp settle

* Top-level wire loads
cw_vbn vbn 0 20f
cw_vbp vbp vdd 10f
cw_settle settle 0 5f
cw_pd pd 0 5f
cw_off off 0 20f
cw_on on 0 10f
cw_fast fast 0 20f
cw_bypass bypass 0 10f
cw_stage1 stage1 0 3f

* Load FAST with the five switch gates of the pseudo-resistor
xfast1 0 fast 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xfast2 0 fast 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xfast3 0 fast 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xfast4 0 fast 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xfast5 0 fast 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* Load BYPASS with the two filter switches and the inverter of inbias
xbypass1 0 bypass 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xbypass2 0 bypass 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xbypassp bypass_bar bypass vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
xbypassn bypass_bar bypass 0 0 sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1

* Stand in for the OTA's first stage, which STAGE1 pulls up in power-down
rstage1 stage1 0 10meg

* Drive SETTLE and PD through 1 kOhm with 10 ns edges. SETTLE falls at 1 ms,
* then pulses high for 100 us at 15 ms. PD pulses high for 1 ms at 30 ms.
* The DC value of SETTLE serves the first operating point.
vsettle settle_drive 0 dc {vdd} pwl(0 {vdd} 1m {vdd} 1.00001m 0
+ 15m 0 15.00001m {vdd} 15.1m {vdd} 15.10001m 0)
rsettle settle_drive settle 1k
vpd pd_drive 0 dc 0 pwl(0 0 30m 0 30.00001m {vdd} 31m {vdd} 31.00001m 0)
rpd pd_drive pd 1k

* Copy the reset switch and its keeper as in the cell, with timing at VDD,
* the gates low and the keeper off, as while the timer runs. The copies here
* keep the sizes of MSWITCH1, MSWITCH2, MSWITCHKEEP and MHOLD in settle.sch.
vreset_leak reset_top 0 {vdd}
xreset1 reset_top 0 reset_middle 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xreset2 reset_middle 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xresetkeep reset_middle vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* Copy the reset switch once more without its keeper, for comparison
vbare_leak bare_top 0 {vdd}
xbare1 bare_top 0 bare_middle 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xbare2 bare_middle 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* Copy the hold switch as in the cell, off, with timing at VSS
vhold_leak hold_drain 0 0
xhold hold_drain vdd vdd vdd sg13_lv_pmos w=0.3u l=40u ng=1 m=1

* Solve each operating point by source stepping alone. A fallback to a
* transient operating point prints 'Transient op started' in run.log.
.options method=gear reltol=1e-4 gmin=1e-15 itl1=500 itl2=500 gminsteps=0
.control
save v(vdd) v(settle) v(pd) v(fast) v(bypass) v(xsettle.timing) v(vbp)
save i(vreset_leak) i(vbare_leak) i(vhold_leak)

* Read timing and the timing current with SETTLE high
echo "settle_delay: operating point with SETTLE high"
op
let t_high_settle_v = v(xsettle.timing)
let timing_na = @n.xsettle.xmtiming.nsg13_lv_pmos[ids] * 1e9
let reset_leak_na = -i(vreset_leak) * 1e9
let reset_bare_leak_na = -i(vbare_leak) * 1e9
let hold_leak_na = i(vhold_leak) * 1e9
let vbp_v = v(vbp)

* Flag a reset that does not hold timing at VSS
if t_high_settle_v > 0.1
  echo "settle_delay: timing is $&t_high_settle_v V with SETTLE high, the operating point failed"
end

* Read timing with SETTLE low, where the delay has tripped
echo "settle_delay: operating point with SETTLE low"
alter @vsettle[dc] = 0
op
let t_low_settle_v = v(xsettle.timing)
let fast_low_settle_v = v(fast)
alter @vsettle[dc] = $&op1.v(vdd)

* Flag an operating point that did not trip, as a fallback to a transient one
* leaves timing near VSS
if t_low_settle_v < 0.9 * v(vdd)
  echo "settle_delay: timing is $&t_low_settle_v V with SETTLE low, the operating point failed"
end

* Run the three cases. A 10 us step limit and the tighter abstol follow the
* transients of the whole circuit. The 10 ns print step resolves the edges of
* FAST and BYPASS to the nanosecond.
echo "settle_delay: transient, SETTLE release, 100 us SETTLE pulse and 1 ms PD pulse"
option abstol=1e-14 chgtol=1e-16
tran 10n 45m 0 10u

* Find the edges at half the supply. A failed meas keeps its old value, so
* each starts at zero.
let half = 0.5 * v(vdd)[0]
let settle_fall = 0
let settle_fall2 = 0
let pd_fall = 0
let fast_fall = 0
let fast_fall2 = 0
let fast_fall3 = 0
let fast_rise = 0
let bypass_fall = 0
let fast_power_down_v = 0
let t_power_down_v = 1
meas tran settle_fall when v(settle)=$&half fall=1
meas tran settle_fall2 when v(settle)=$&half fall=2
meas tran pd_fall when v(pd)=$&half fall=1
meas tran fast_fall when v(fast)=$&half fall=1
meas tran fast_fall2 when v(fast)=$&half fall=2
meas tran fast_fall3 when v(fast)=$&half fall=3
meas tran fast_rise trig v(settle) val=$&half rise=1 td=10m targ v(fast) val=$&half rise=1 td=10m
meas tran bypass_fall trig v(settle) val=$&half fall=1 targ v(bypass) val=$&half fall=1
meas tran fast_power_down_v find v(fast) at=30.9m
meas tran t_power_down_v find v(xsettle.timing) at=30.9m

* Find the largest swing of VBP around the first trip
let vbp_max = 0
let vbp_min = 0
let window_start = fast_fall - 50e-6
let window_end = fast_fall + 200e-6
meas tran vbp_max max v(vbp) from=$&window_start to=$&window_end
meas tran vbp_min min v(vbp) from=$&window_start to=$&window_end

* Report the figures
let delay_ms = (fast_fall - settle_fall) * 1e3
let pulse_delay_ms = (fast_fall2 - settle_fall2) * 1e3
let pd_delay_ms = (fast_fall3 - pd_fall) * 1e3
let fast_rise_ns = fast_rise * 1e9
let bypass_fall_ns = bypass_fall * 1e9
let vbp_step_mv = (vbp_max - vbp_min) * 1e3
echo "delay_ms = $&delay_ms"
echo "pulse_delay_ms = $&pulse_delay_ms"
echo "pd_delay_ms = $&pd_delay_ms"
echo "fast_rise_ns = $&fast_rise_ns"
echo "bypass_fall_ns = $&bypass_fall_ns"
echo "fast_power_down_v = $&fast_power_down_v"
echo "t_power_down_v = $&t_power_down_v"
echo "vbp_step_mv = $&vbp_step_mv"
echo "timing_na = $&op1.timing_na"
echo "reset_leak_na = $&op1.reset_leak_na"
echo "reset_bare_leak_na = $&op1.reset_bare_leak_na"
echo "hold_leak_na = $&op1.hold_leak_na"
echo "t_high_settle_v = $&op1.t_high_settle_v"
echo "t_low_settle_v = $&op2.t_low_settle_v"
echo "fast_low_settle_v = $&op2.fast_low_settle_v"
echo "vbp_v = $&op1.vbp_v"
.endc
.end
