v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=IN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=VCG}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=VRD}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=VBN}
C {opin.sym} -400 -280 0 0 {name=p7 lab=D}
C {opin.sym} -400 -260 0 0 {name=p8 lab=DL}
C {opin.sym} -400 -240 0 0 {name=p9 lab=DLR}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {common gate, weak inversion, short for small drain cap, 1/16 of MCR to keep IN low} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VCG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MRD l=76u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Rd triode, W/L for 0.2 V at 45 nA, 23 um2 for flicker at 1 kHz, keeps VRD at 162 mV at ff_hot_low (rd bench), well on D so the body halves the square-law term} 300 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=VRD}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=D}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=D}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MLS l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {level shift follower, sized for DL = D - 0.25 V} 560 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=D}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=DL}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MLK1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower sink, bias units in series for 0.5 uA} 820 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=DL}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=mlk_1}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MLK2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 2, see MLK1} 1080 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=mlk_1}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=MLSR l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MLS for the pseudo-resistor's divider, keeps its signal current off DL} 560 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 270 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 500 300 0 0 {name=l28 lab=D}
C {lab_pin.sym} 540 330 0 1 {name=l29 lab=DLR}
C {lab_pin.sym} 540 300 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 300 0 0 {name=MLRK1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MLK1, so DLR sits at DL} 820 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 270 0 1 {name=l31 lab=DLR}
C {lab_pin.sym} 760 300 0 0 {name=l32 lab=VBN}
C {lab_pin.sym} 800 330 0 1 {name=l33 lab=mlrk_1}
C {lab_pin.sym} 800 300 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=MLRK2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MLK2} 1080 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 270 0 1 {name=l35 lab=mlrk_1}
C {lab_pin.sym} 1020 300 0 0 {name=l36 lab=VBN}
C {lab_pin.sym} 1060 330 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1060 300 0 1 {name=l38 lab=VSS}
