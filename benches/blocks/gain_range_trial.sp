* Second gain range trial on the whole circuit

* The circuit is in gain_range_trial.inc. Its operating point starts from the
* nodesets that gain_range_warm.sp wrote, which scripts/gain_range_trial
* passes in as an extra line.
.include gain_range_trial.inc

.control
* Refuse an operating point that fell back to a transient one
op
let fb_error = abs(v(xdut.fb) - v(xdut.dl))
if fb_error > 0.05
  echo "gain_range_trial: the operating point failed"
  quit 1
end

* Read Zt at 5 kHz and the bandwidth against 1 kHz
ac dec 20 100 1meg
let zt = mag(v(out))
meas ac zt_1k find zt at=1e3
meas ac zt_5k find zt at=5e3
let edge = zt_1k / sqrt(2)
meas ac bw when zt=edge fall=last
let zt_5k_mohm = zt_5k / 1e6
let bw_khz = bw / 1e3

* Read the worst gain from VDD to OUT, 100 Hz to 10 kHz
alter iph acmag = 0
alter vdd acmag = 1
ac dec 10 100 10e3
meas ac vdd_gain max vm(out)

* Size the sine for 320 mV peak-to-peak at OUT from the 1 kHz gain, settle and keep OUT
let amplitude = 0.16 / ac1.zt_1k
alter iph acmag = 0
alter @iph[dc] = amplitude
alter @iph[sin] = [ $&amplitude $&amplitude 1e3 ]
tran 10u 86m 0 10u
linearize v(out)
wrdata gain_range_out.txt v(out)
print ac1.zt_5k_mohm ac1.bw_khz ac2.vdd_gain
.endc
.end
