* Second gain range trial warm start

* Sweep the supply up to 1.08 V, each point starting from the last, and write
* every node's voltage at the end as .ic lines, which scripts/gain_range_trial
* turns into nodesets. At ss_cold every low range operating point fell back to
* a transient one from the default start, and converged from these.
.include gain_range_trial.inc

.control
dc vdd 0.4 1.08 0.01
wrnodev warm_start.txt
.endc
.end
