* input stage fixture
.include ../../build/cells/bias_gm.spice
.include ../../build/cells/inbias.spice
.include ../../build/cells/cgstage.spice

* supplies, one for each cell
VSUPB vddb 0 {vdd}
VSUPC vddc 0 {vdd}
VSUPF vddf 0 {vdd}

* bias lines from the constant-gm core, so the corners track as on the chip
XBIAS vddf 0 vbn vbp 0 vddf bias_gm

* photodiode model
CPD in 0 1p
IDARK in 0 100p
IPH in 0 0 AC 1

* input stage
XINB vddb 0 vbn vbp in vcg vrd replica sense 0 0 vddb inbias
XCG vddc 0 in vcg vrd vbn d dl dlr cgstage
CDL dl 0 0.2p
