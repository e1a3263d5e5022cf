v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} -200 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -150 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=IN}
C {opin.sym} -200 -90 0 0 {name=p4 lab=OUT}
C {ipin.sym} -200 -60 0 0 {name=p5 lab=VBN}
C {ipin.sym} -200 -30 0 0 {name=p6 lab=OFF}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MFOLLOW l=2u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower, W/L 10 for a small V_GS, OUT 0.25 V below IN at ss_cold keeps the swing above the sink's saturation under light with bcs passives, 56 uS, 55 fF at IN} 240 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=follow_drain}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MSINK l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sink, two units, 2 uA at tt} 240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 70 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 180 100 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 220 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MAOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls AO to VSS in power-down, 0.3 um outpulls the OTA's leakage at ff_hot and adds under 1 fF to AO} 640 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -130 0 1 {name=lpd1 lab=IN}
C {lab_pin.sym} 580 -100 0 0 {name=lpd2 lab=OFF}
C {lab_pin.sym} 620 -70 0 1 {name=lpd3 lab=VSS}
C {lab_pin.sym} 620 -100 0 1 {name=lpd4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MOUTOFF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls OUT to VSS in power-down, 0.3 um empties the 2 pF load within microseconds} 640 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 70 0 1 {name=lpd5 lab=OUT}
C {lab_pin.sym} 580 100 0 0 {name=lpd6 lab=OFF}
C {lab_pin.sym} 620 130 0 1 {name=lpd7 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=lpd8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MFOFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cuts the follower's drain in power-down, where the follower alone leaks 0.30 uA at ff_hot, a few mV drop in operation} 640 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 1 {name=lpd9 lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=lpd10 lab=OFF}
C {lab_pin.sym} 620 330 0 1 {name=lpd11 lab=follow_drain}
C {lab_pin.sym} 620 300 0 1 {name=lpd12 lab=VDD}
