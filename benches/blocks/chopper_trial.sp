* Chopped OTA trial on the whole circuit

* The trial replaces the OTA by a chopped copy of the same devices, and leaves
* the product as it is. scripts/chopper_trial runs it at ff_hot and ss_cold
* on fixed-seed mismatch samples, because the chopper turns the pair's offset
* into a square wave and a run without mismatch shows almost none of it.
.include ../../build/cells/bias_gm.spice
.include ../../build/cells/inbias.spice
.include ../../build/cells/cgstage.spice
.include ../../build/cells/capfb.spice
.include ../../build/cells/pseudores.spice
.include ../../build/cells/buffer.spice
.include ../../build/cells/settle.spice
.include ../../netlist/distia.spice
.include ../photodiode.spice

* Chopper clock, 500 kHz, two phases that never overlap, each with its
* complement. Phase ck starts high, so the operating point sees the pair
* connected as in the product.
.param period=2u edge=5n gap=10n
.global ck ckn ckb ckbn
vck ck 0 pulse({vdd} 0 {period/2-gap} {edge} {edge} {period/2+gap-edge} {period})
vckn ckn 0 pulse(0 {vdd} {period/2-gap} {edge} {edge} {period/2+gap-edge} {period})
vckb ckb 0 pulse(0 {vdd} {period/2+gap} {edge} {edge} {period/2-2*gap-edge} {period})
vckbn ckbn 0 pulse({vdd} 0 {period/2+gap} {edge} {edge} {period/2-2*gap-edge} {period})

* Chopped OTA, the product's devices with a chopper at the pair's gates and one
* between the pair's drains and the mirror. vsense reads the current into FB.
.subckt ota VDD VSS INP INN OUT VBN STAGE1
vsense INN fb_in 0

* Input chopper, minimum transmission gates
xia1 INP ck g1 VSS sg13_lv_nmos w=0.15u l=0.13u
xia2 INP ckn g1 VDD sg13_lv_pmos w=0.3u l=0.13u
xib1 fb_in ck g2 VSS sg13_lv_nmos w=0.15u l=0.13u
xib2 fb_in ckn g2 VDD sg13_lv_pmos w=0.3u l=0.13u
xic1 INP ckb g2 VSS sg13_lv_nmos w=0.15u l=0.13u
xic2 INP ckbn g2 VDD sg13_lv_pmos w=0.3u l=0.13u
xid1 fb_in ckb g1 VSS sg13_lv_nmos w=0.15u l=0.13u
xid2 fb_in ckbn g1 VDD sg13_lv_pmos w=0.3u l=0.13u

* Pair and tail, as in the product
XM5 T VBN VSS VSS sg13_lv_nmos w=4u l=4u
XM1 d1 g1 T VSS sg13_lv_nmos w=2u l=0.5u
XM2 d2 g2 T VSS sg13_lv_nmos w=2u l=0.5u

* Output chopper of the first stage, wider for a low drop at the stage's current
xoa1 d1 ck STAGE1 VSS sg13_lv_nmos w=1u l=0.13u
xoa2 d1 ckn STAGE1 VDD sg13_lv_pmos w=2u l=0.13u
xob1 d2 ck Y VSS sg13_lv_nmos w=1u l=0.13u
xob2 d2 ckn Y VDD sg13_lv_pmos w=2u l=0.13u
xoc1 d1 ckb Y VSS sg13_lv_nmos w=1u l=0.13u
xoc2 d1 ckbn Y VDD sg13_lv_pmos w=2u l=0.13u
xod1 d2 ckb STAGE1 VSS sg13_lv_nmos w=1u l=0.13u
xod2 d2 ckbn STAGE1 VDD sg13_lv_pmos w=2u l=0.13u

* Mirror, second stage and compensation, as in the product
XM3 Y Y VDD VDD sg13_lv_pmos w=16u l=4u
XM4 STAGE1 Y VDD VDD sg13_lv_pmos w=16u l=4u
XM6 P1 STAGE1 VDD VDD sg13_lv_pmos w=16u l=4u
XM6C OUT STAGE1 P1 VDD sg13_lv_pmos w=64u l=2u
XM7C OUT VBN N1 VSS sg13_lv_nmos w=40u l=2u
XM7 N1 VBN VSS VSS sg13_lv_nmos w=2u l=4u
XCC STAGE1 Z cap_cmim w=20e-6 l=20e-6 m=1
XRZ Z OUT VSS rppd w=0.5e-6 l=60e-6 m=1 b=0
.ends

* Supply, SETTLE held low through 1 kOhm, dark photodiode and the 2 pF load
vdd vdd 0 dc {vdd}
xdut vdd 0 in out settle pd distia
vsettle settle_drive 0 dc 0 pulse(0 0 0 10n 10n 1 2)
rsettle settle_drive settle 1k
cload out 0 2p

* PD held low through 1 kOhm with 10 ns edges
vpd pd_drive 0 dc 0 pulse(0 0 0 10n 10n 1 2)
rpd pd_drive pd 1k
xdiode in 0 photodiode
iph in 0 dc 0

.options method=gear reltol=1e-4 gmin=1e-15 itl1=500 itl2=500
.control
* Refuse an operating point that fell back to a transient one
op
let fb_error = abs(v(xdut.fb) - v(xdut.dl))
echo "chopper_trial: FB - DL at the operating point $&fb_error V"
if fb_error > 0.05
  echo "chopper_trial: the operating point failed"
  quit 1
end

* Chop for 40 periods, then read the mean current into FB and OUT's ripple
* over the last 20, whole periods of the clock
option abstol=1e-14 chgtol=1e-16
tran 2n 80u 0 20n
meas tran fb_current_pa avg i(v.xdut.xota.vsense) from=40.01u to=80.01u
let fb_current_pa = fb_current_pa * 1e12
meas tran out_ripple_mv pp v(out) from=40.01u to=80u
let out_ripple_mv = out_ripple_mv * 1e3
print fb_current_pa out_ripple_mv
.endc
.end
