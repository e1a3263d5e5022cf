* input stage operating point
.include inbias_fixture.inc
VLOOP replica sense 0

* current a copy of Rd carries with D at M1's limit, 0.15 V above IN
XMSAT vddf vrd dsat dsat sg13_lv_pmos w=0.36u l=51u ng=1 m=1
ESAT dsat floor in 0 1
VFLOOR floor 0 0.15

* bias unit at 0.6 V, 1 uA at tt by the bias convention
XUNIT unit vbn 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
VUNIT unit 0 0.6

.control
* take r from a 0.5 nA step of light
alter IPH dc = 0.5n
op
let dstep = v(d)

* print the operating point without and with light
foreach light 0 10n
  alter IPH dc = $light
  op
  let drop = v(vddc) - v(d)
  let m1vds = v(d) - v(in)
  let sinkmargin = v(in) - @n.xinb.xmsk.nsg13_lv_nmos[vdss]
  let ib = @n.xinb.xmsk.nsg13_lv_nmos[ids]
  let ird = @n.xcg.xmrd.nsg13_lv_pmos[ids]
  let biasratio = -i(VUNIT) / 1u
  let ibratio = ib / (80n * biasratio)
  let isat = i(VFLOOR)
  let pinchmargin = (isat - ib - 10n) / ib
  let rdc = drop / ird
  let servoerror = v(replica) - v(xinb.ref)
  let icgstage = -i(VSUPC)
  let iinbias = -i(VSUPB)
  echo "dc light (A)"
  print @IPH[dc]
  print v(d) v(dl) v(in) v(vcg) v(vrd) drop m1vds sinkmargin
  print ib biasratio ibratio ird isat pinchmargin rdc servoerror icgstage iinbias
  print v(replica) v(xinb.ref) v(xinb.sinkr) v(xinb.sinkg) v(xinb.vcgr) v(xinb.tail)
  if $light = 0
    * Report the servo, its gate current load and its headroom
    let igate_rd = abs(@n.xcg.xmrd.nsg13_lv_pmos[ige])
    let igate_rr = abs(@n.xinb.xmrr.nsg13_lv_pmos[ige])
    let igate_vrd = igate_rd + igate_rr
    let itail = @n.xinb.xmtl10.nsg13_lv_pmos[ids]
    let tailratio = itail / igate_vrd
    let vrdheadroom = v(vrd)
    echo "servo: VRD, gate currents into VRD, tail against them"
    print vrdheadroom igate_rd igate_rr igate_vrd itail tailratio servoerror
    let rsmall = (v(d) - op1.dstep) / 0.5n
    let rratio = rsmall / rdc
    print rsmall rratio
  end
end
.endc
.end
