* bias_gm start-up with the start-up device open

* Include a copy whose start-up drain is left open, made by
* make build/cells/bias_gm_nostart.spice
.include ../../build/cells/bias_gm_nostart.spice

* Ramp the supply from 0 V
.param tramp=1u
VDD vdd 0 dc {vdd} PWL(0 0 {tramp} {vdd})
VDDL vddl 0 dc {vdd} PWL(0 0 {tramp} {vdd})
Xbias vdd 0 vbn vbp 0 vdd bias_gm

* Load each line with the gates of 20 units on a separate supply
XLOADN vddl vbn 0 0 sg13_lv_nmos w=20u l=4u ng=1 m=1
XLOADP 0 vbp vddl vddl sg13_lv_pmos w=40u l=4u ng=1 m=1

.options method=gear reltol=1e-4
.save v(vdd) v(xbias.degen) v(xbias.start) @n.xbias.xmdegen4.nsg13_lv_nmos[ids]

.control
set wr_singlescale

* Take the resistance and the reference current from the operating point
* The open start-up leaves the zero state as an answer, so set the running one.
nodeset v(vbn)=0.4 v(vbp)=0.5
op
let resistance = v(xbias.degen) / @n.xbias.xmdegen4.nsg13_lv_nmos[ids]
let iop = v(xbias.degen) / resistance
set resistance = "$&resistance"
set iop = "$&iop"
echo startup: core resistance $resistance ohm, op current $iop A

* Ramp the supply at each rate
foreach ramp 1e-6 1e-3
  echo startup: ramp $ramp s
  alterparam tramp = $ramp
  reset
  let runlength = $ramp + 1e-3
  set runtext = "$&runlength"
  tran 0.5u $runtext 0 0.5u uic

  * Find the last exit from the 10 % band around the end value
  let vend = v(xbias.degen)[length(v(xbias.degen)) - 1]
  let iend = vend / $resistance
  let low = 0.9 * vend
  let high = 1.1 * vend
  let tlow = -1
  let thigh = -1
  meas tran tlow when v(xbias.degen)=$&low cross=last
  meas tran thigh when v(xbias.degen)=$&high cross=last
  let tlast = max(tlow, thigh)
  let settle = max(tlast - 0.9 * $ramp, 0)

  * Report a dead or wrong core as the run length
  if (iend < 0.5e-6) | (abs(iend - $iop) > 0.1 * $iop) | (tlow < 0)
    let settle = $runtext
    echo startup: core did not settle
  end
  let settle_us = settle * 1e6
  let iend_ua = iend * 1e6
  echo startup: ramp $ramp settle_us $&settle_us final_ua $&iend_ua
end
.endc
.end
