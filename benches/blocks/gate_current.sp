* MOS gate current density

* Hold the gate at 0.6 V with drain, source and bulk on VSS
VG g 0 0.6
XN10 0 g 0 0 sg13_lv_nmos w=10u l=10u ng=1 m=1
VGP gp 0 -0.6
XP10 0 gp 0 0 sg13_lv_pmos w=10u l=10u ng=1 m=1

.options gmin=1e-15
.control
op
echo "gate_current: NMOS and PMOS 10u/10u at |Vgs| 0.6 V (pA/um2)"
let jn = abs(i(VG)) * 1e12 / 100
let jp = abs(i(VGP)) * 1e12 / 100
print jn jp
.endc
.end
