v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: Miller two-stage OTA, NMOS input pair, 6 uA at tt} -400 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, four VBN units, 4 uA} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=T}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 20 430 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {INP device, matches M2} -160 140 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 170 0 1 {name=l5 lab=STAGE1}
C {lab_pin.sym} -220 200 0 0 {name=l6 lab=INP}
C {lab_pin.sym} -180 230 0 1 {name=l7 lab=T}
C {lab_pin.sym} -180 200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {INN device on FB, 1 um2 holds its gate current to 0.3 pA at tt, at a cost in flicker noise} 240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 180 200 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 220 230 0 1 {name=l11 lab=T}
C {lab_pin.sym} 220 200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M3 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror diode, 2 uA, L 4u keeps mirror pole high} 240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=Y}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=Y}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=M4 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output, matches M3} -160 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -220 0 0 0 {name=l18 lab=Y}
C {lab_pin.sym} -180 30 0 1 {name=l19 lab=STAGE1}
C {lab_pin.sym} -180 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M6 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second stage, same density as M4, 2 uA} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=STAGE1}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=P1}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M6C l=2u w=64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {self-cascode top, 8x M6 in W/L, raises gain} 640 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 0 1 {name=l25 lab=P1}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=STAGE1}
C {lab_pin.sym} 620 230 0 1 {name=l27 lab=OUT}
C {lab_pin.sym} 620 200 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M7C l=2u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {self-cascode top of sink, 40x M7 in W/L} 940 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 170 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 920 230 0 1 {name=l31 lab=N1}
C {lab_pin.sym} 920 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink, two VBN units, 2 uA} 940 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 370 0 1 {name=l33 lab=N1}
C {lab_pin.sym} 880 400 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 920 430 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=CC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {Miller capacitor, 0.6 pF, 72 to 74 deg in the loop at a gain of 25 (loop bench), unity gain near 4.9 MHz with 0.5 pF (ota.toml)} 440 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -230 0 1 {name=l37 lab=STAGE1}
C {lab_pin.sym} 400 -170 0 1 {name=l38 lab=Z}
C {sg13g2_pr/rppd.sym} 400 -400 0 0 {name=RZ w=0.5e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {nulling resistor, 31 kOhm, near 1/gm of M6} 440 -460 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -430 0 1 {name=l39 lab=Z}
C {lab_pin.sym} 400 -370 0 1 {name=l40 lab=OUT}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -120 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=VBN}
C {opin.sym} -400 -80 0 0 {name=p7 lab=STAGE1}
T {STAGE1 is the first stage output, node X in the notes, brought out for a saturation detector and not yet used at the top level} -380 -90 0 0 0.2 0.2 {}
